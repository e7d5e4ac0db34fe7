"""Known answers for the baseline and recovery peaks."""

import math

import pytest

from measure.__main__ import main


def write_table(path, names, rows):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def figures_of(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def step_record(path, size, excursion, tau, start=0.015, stop=2.0, step=1e-4):
    """OUT jumps by excursion at the input's step and decays to VREF with tau."""
    time = [index * step for index in range(int(stop / step) + 1)]
    edge = 1e-6
    rows = []
    for t in time:
        share = min(1.0, max(0.0, (t - start) / edge))
        offset = 0.0 if t < start else excursion * math.exp(-(t - start) / tau)
        rows.append((t, 0.6 + offset, 0.6, share * size))
    write_table(path, ["time", "out", "vref", "input"], rows)


def test_baseline_returns_of_both_polarities(tmp_path, monkeypatch, capsys):
    print("baseline: +0.7 V decaying with 0.3 s, -0.3 V decaying with 0.6 s")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    step_record(tmp_path / "baseline_positive.dat", 7e-3, 0.7, 0.3)
    step_record(tmp_path / "baseline_negative.dat", -3e-3, -0.3, 0.6)
    assert main(["baseline"]) == 0
    figures = figures_of(capsys)
    assert float(figures["positive_return_s"]) == pytest.approx(0.3 * math.log(7), rel=0.01)
    assert float(figures["negative_return_s"]) == pytest.approx(0.6 * math.log(3), rel=0.01)
    assert float(figures["positive_peak_mv"]) == pytest.approx(700, rel=0.01)
    assert float(figures["negative_peak_mv"]) == pytest.approx(300, rel=0.01)


def test_baseline_in_the_other_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    step_record(tmp_path / "baseline_positive.dat", 7e-3, 0.7, 0.6)
    step_record(tmp_path / "baseline_negative.dat", -3e-3, -0.3, 0.3)
    assert main(["baseline"]) == 0
    figures = figures_of(capsys)
    assert float(figures["positive_return_s"]) == pytest.approx(0.6 * math.log(7), rel=0.01)
    assert float(figures["negative_return_s"]) == pytest.approx(0.3 * math.log(3), rel=0.01)


def test_baseline_rejects_bad_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    step_record(tmp_path / "baseline_negative.dat", -3e-3, -0.3, 0.3)
    # a dead channel, whose OUT never leaves VREF
    step_record(tmp_path / "baseline_positive.dat", 7e-3, 0.0, 0.3)
    assert main(["baseline"]) == 1
    # a step of the wrong sign
    step_record(tmp_path / "baseline_positive.dat", -7e-3, -0.7, 0.3)
    assert main(["baseline"]) == 1
    # OUT still outside the band at the end of the record
    step_record(tmp_path / "baseline_positive.dat", 7e-3, 0.7, 5.0)
    assert main(["baseline"]) == 1
    # a missing column
    write_table(tmp_path / "baseline_positive.dat", ["time", "out", "input"],
                [(0.0, 0.6, 0.0), (1.0, 0.6, 0.0)])
    assert main(["baseline"]) == 1
    (tmp_path / "baseline_positive.dat").unlink()
    assert main(["baseline"]) == 1


def test_recovery_peaks_after_the_release(tmp_path, monkeypatch, capsys):
    print("recovery: OUT starts 0.5 V high at the release, OVL high until 0.3 s")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    step = 1e-4
    time = [index * step for index in range(int(4.0 / step) + 1)]
    out = [0.6 if t < 0.2 else 0.6 + 0.5 * math.exp(-(t - 0.2) / 0.4) for t in time]
    fs = [1.8 if t < 0.2 else 0.0 for t in time]
    # a 1.8 V glitch on OVL before the release does not count
    ovl = [1.8 if t < 0.1 else (0.7 if 0.2 <= t < 0.3 else 0.0) for t in time]
    write_table(tmp_path / "recovery.dat", ["time", "out", "fs", "vref", "ovl"],
                zip(time, out, fs, [0.6] * len(time), ovl))
    assert main(["recovery", "recovery.dat"]) == 0
    figures = figures_of(capsys)
    assert float(figures["out_peak_v"]) == pytest.approx(1.1, abs=1e-3)
    assert float(figures["ovl_release_peak_v"]) == pytest.approx(0.7, abs=1e-3)


def swing_table(path, bottom, top, supply=1.8, names=("level", "gain", "vdda", "vref")):
    """Gain flat at 100 between bottom and top, falling 10 % per 0.1 V outside."""
    rows = []
    for index in range(int((supply - 0.07) / 0.025) + 1):
        level = 0.05 + 0.025 * index
        loss = max(0.0, bottom - level, level - top)
        row = {"level": level, "gain": 100.0 * (1 - loss), "vdda": supply, "vref": 0.6}
        rows.append([row[name] for name in names])
    write_table(path, list(names), rows)


def test_output_swing_known_edges_in_both_orders(tmp_path, monkeypatch, capsys):
    print("output swing: flat from 0.2 to 1.5 V, then from 0.125 to 1.625 V")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bottom, top in ((0.2, 1.5), (0.125, 1.625)):
        swing_table(tmp_path / "output_swing.dat", bottom, top)
        assert main(["output-swing", "output_swing.dat"]) == 0
        figures = figures_of(capsys)
        # 1 % of gain is lost 0.01 V beyond each knee
        assert float(figures["swing_low_v"]) == pytest.approx(bottom - 0.01, abs=1e-6)
        assert float(figures["swing_high_v"]) == pytest.approx(top + 0.01, abs=1e-6)
        assert float(figures["swing_high_margin_v"]) == pytest.approx(1.8 - top - 0.01, abs=1e-6)


def test_output_swing_rejects_bad_tables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # a gain that never leaves its band
    swing_table(tmp_path / "flat.dat", 0.0, 2.0)
    assert main(["output-swing", "flat.dat"]) == 1
    # no supply column
    swing_table(tmp_path / "nosupply.dat", 0.2, 1.5, names=("level", "gain", "vref"))
    assert main(["output-swing", "nosupply.dat"]) == 1
    assert main(["output-swing", "missing.dat"]) == 1
