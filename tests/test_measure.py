"""Known answers for the bench measurements."""

import cmath
import math

import pytest

from measure.__main__ import main
from measure.table import read_table, read_transient
from measure.waveform import (MeasurementError, band_edges, crossings,
                              gain_error, phase_margin, ready_outside,
                              settle_time, swing_edges, tail_mean, tone_fit,
                              window_time, worst)


def log_sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def bandpass_db(frequency, gain, lower, upper):
    values = []
    for f in frequency:
        s = 1j * f
        response = gain * (s / lower) / (1 + s / lower) / (1 + s / upper)
        values.append(20 * math.log10(abs(response)))
    return values


def two_pole_loop(frequency, dc_gain, first_pole, second_pole):
    magnitude, phase = [], []
    for f in frequency:
        s = 1j * f
        value = dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))
        magnitude.append(20 * math.log10(abs(value)))
        phase.append(math.degrees(cmath.phase(value)))
    return magnitude, phase


def write_table(path, names, rows):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# band edges

def test_band_edges_microhertz_lower_edge():
    print("band edges: 40 dB, 1 uHz to 5 kHz")
    frequency = log_sweep(1e-9, 1e6, 40)
    midband, lower, upper = band_edges(frequency, bandpass_db(frequency, 100, 1e-6, 5e3), 10)
    assert midband == pytest.approx(40.0, abs=0.01)
    assert lower == pytest.approx(1e-6, rel=0.03)
    assert upper == pytest.approx(5e3, rel=0.03)


def test_band_edges_catch_factor_two_and_swap():
    frequency = log_sweep(1e-3, 1e6, 40)
    gain = bandpass_db(frequency, 100, 0.5, 2e3)
    midband, lower, upper = band_edges(frequency, gain, 10)
    assert lower == pytest.approx(0.5, rel=0.03)
    assert upper == pytest.approx(2e3, rel=0.03)
    assert lower < upper


def test_band_edges_search_downward_from_midband():
    print("band edges: a second crossing far below the edge is ignored")
    frequency = log_sweep(1e-9, 1e6, 40)
    gain = bandpass_db(frequency, 100, 1e-3, 5e3)
    gain = [40.0 if f < 1e-7 else value for f, value in zip(frequency, gain)]
    _, lower, _ = band_edges(frequency, gain, 10)
    assert lower == pytest.approx(1e-3, rel=0.03)


def test_band_edges_without_crossing_fail():
    frequency = log_sweep(1e-3, 1e6, 20)
    gain = bandpass_db(frequency, 100, 1e-6, 5e3)
    with pytest.raises(MeasurementError):
        band_edges(frequency, gain, 10)


def test_band_edges_reject_garbled_series():
    with pytest.raises(MeasurementError):
        band_edges([1, 10, 100], [40, 40], 10)
    with pytest.raises(MeasurementError):
        band_edges([1, 10, 5, 100], [40, 40, 40, 40], 10)
    with pytest.raises(MeasurementError):
        band_edges([1, 10, 100], [40, float("nan"), 40], 10)


# phase margin

def reference_margin(dc_gain, first_pole, second_pole):
    low, high = first_pole, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = dc_gain / abs((1 + 1j * middle / first_pole) * (1 + 1j * middle / second_pole))
        if magnitude > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(crossing / first_pole) + math.atan(crossing / second_pole))


@pytest.mark.parametrize("second_pole", [2e5, 1e6, 5e6])
def test_phase_margin_two_pole_loop(second_pole):
    print(f"phase margin: two poles, second at {second_pole:g} Hz")
    frequency = log_sweep(1e-1, 1e9, 100)
    magnitude, phase = two_pole_loop(frequency, 1e4, 10, second_pole)
    expected = reference_margin(1e4, 10, second_pole)
    assert phase_margin(frequency, magnitude, phase) == pytest.approx(expected, abs=0.5)


def test_phase_margin_unwraps_phase():
    frequency = log_sweep(1, 1e9, 100)
    magnitude, phase = [], []
    for f in frequency:
        value = 1e5 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e6) * (1 + 1j * f / 3e6))
        magnitude.append(20 * math.log10(abs(value)))
        phase.append(math.degrees(cmath.phase(value)))
    assert min(phase) < -170 and max(phase) > 170
    margin = phase_margin(frequency, magnitude, phase)
    assert -90 < margin < 45


def test_phase_margin_rejects_positive_feedback():
    frequency = log_sweep(1, 1e9, 50)
    magnitude, phase = two_pole_loop(frequency, 1e4, 10, 1e6)
    inverted = [value + 180 for value in phase]
    with pytest.raises(MeasurementError):
        phase_margin(frequency, magnitude, inverted)


def test_phase_margin_without_crossing_fails():
    frequency = log_sweep(1, 1e3, 50)
    magnitude, phase = two_pole_loop(frequency, 1e4, 10, 1e6)
    with pytest.raises(MeasurementError):
        phase_margin(frequency, magnitude, phase)


# settling

def exponential(start, tau, step, stop, final=1.0):
    time = [index * step for index in range(int(stop / step) + 1)]
    values = [0.0 if t < start else final * (1 - math.exp(-(t - start) / tau)) for t in time]
    return time, values


def test_settle_time_of_exponential():
    print("settling: exponential, 1 % band")
    time, values = exponential(1e-3, 100e-6, 1e-7, 4e-3)
    settle = settle_time(time, values, 1e-3, 0.01, 4e-3)
    assert settle == pytest.approx(100e-6 * math.log(100), rel=0.01)


def test_settle_time_counts_from_start():
    time, values = exponential(2e-3, 50e-6, 1e-7, 5e-3)
    settle = settle_time(time, values, 2e-3, 0.01, 5e-3)
    assert settle == pytest.approx(50e-6 * math.log(100), rel=0.01)


def test_settle_time_rejects_bad_window():
    time, values = exponential(1e-3, 100e-6, 1e-6, 4e-3)
    with pytest.raises(MeasurementError):
        settle_time(time, values, 1e-3, 0.01, 5e-3)
    with pytest.raises(MeasurementError):
        settle_time(time, values, 1e-3, 0.0, 3e-3)


def test_worst_in_both_orders():
    assert worst([3.0, 5.0]) == 5.0
    assert worst([5.0, 3.0]) == 5.0
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([1.0, None])


# tables and commands

def test_read_table_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("frequency gain_db\n1 40\n10 forty\n100 40\n")
    with pytest.raises(MeasurementError):
        read_table(garbled)
    short = tmp_path / "short.dat"
    short.write_text("frequency gain_db\n1 40\n10\n100 40\n")
    with pytest.raises(MeasurementError):
        read_table(short)


def test_band_command(tmp_path, monkeypatch, capsys):
    frequency = log_sweep(1e-9, 1e6, 40)
    gain = bandpass_db(frequency, 100, 2e-6, 4e3)
    write_table(tmp_path / "ac.dat", ["frequency", "gain_db"], zip(frequency, gain))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["band", "ac.dat"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f_low_hz"]) == pytest.approx(2e-6, rel=0.03)
    assert float(figures["f_high_hz"]) == pytest.approx(4e3, rel=0.03)
    assert main(["band", "missing.dat"]) == 1


# wake-up

WAKEUP_NAMES = ["time", "out", "pd", "ready", "fs", "vref", "input"]


def wakeup_record(gains, taus, step_size=2e-6):
    """Two releases, each followed by a 1 mV input step once READY is high.

    The input steps up after the first release and back down after the
    second, and OUT follows gain times the input's change since fast-settle
    fell, with time constant tau.
    """
    time = [index * step_size for index in range(int(10e-3 / step_size) + 1)]
    releases = (0.5e-3, 5.2e-3)
    levels = (1e-3, 0.0)
    record = []
    for t in time:
        powered_down = t < 0.5e-3 or 5e-3 <= t < 5.2e-3
        vref = 0.6
        level, out, fs, ready = 0.0, vref, 1.8, 0.0
        for release, new_level, gain, tau in zip(releases, levels, gains, taus):
            if t < release:
                continue
            stored = level
            moment = release + 0.7e-3
            if t >= moment:
                level = new_level
            if not powered_down:
                fs = 1.8 if t < release + 0.5e-3 else 0.0
                ready = 1.8 if t >= release + 0.56e-3 else 0.0
                out = vref
                if t >= moment:
                    out += gain * (level - stored) * (1 - math.exp(-(t - moment) / tau))
        record.append((t, out, 1.8 if powered_down else 0.0, ready, fs, vref, level))
    return record


def wakeup_figures(tmp_path, monkeypatch, capsys, record, names=WAKEUP_NAMES):
    write_table(tmp_path / "wakeup.dat", names, record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = main(["wakeup", "wakeup.dat", "--releases", "2"])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " not in line:
            continue
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return status, figures


def test_gain_error_known_answers():
    print("gain error: 1 %, a factor of two and a swapped sign")
    time = [0.0, 1.0, 2.0]
    differential = [0.0, 0.0, 1e-3]
    reference = [0.6, 0.6, 0.6]
    for gain, expected in ((99.0, 1.0), (50.0, 50.0), (-100.0, 200.0)):
        output = [0.6, 0.6, 0.6 + gain * 1e-3]
        assert gain_error(time, output, reference, differential, 0.5, 2.0, 100.0, 0.5e-3) == pytest.approx(
            expected, abs=1e-6)
    # a step down, read against its own reference
    output = [0.6, 0.6, 0.5]
    assert gain_error(time, output, [0.6, 0.6, 0.601], [1e-3, 1e-3, 0.0], 0.5, 2.0, 100.0, 0.5e-3) == pytest.approx(
        1.0, abs=1e-6)
    with pytest.raises(MeasurementError):
        gain_error(time, output, reference, [0.0, 0.0, 0.1e-3], 0.5, 2.0, 100.0, 0.5e-3)
    with pytest.raises(MeasurementError):
        gain_error(time, output, reference[:2], differential, 0.5, 2.0, 100.0, 0.5e-3)
    with pytest.raises(MeasurementError):
        gain_error(time, output, reference, differential, 0.5, 3.0, 100.0, 0.5e-3)


def test_wakeup_command_two_releases(tmp_path, monkeypatch, capsys):
    print("wake-up: two releases with unequal settling and gain, in both orders")
    for gains, taus in (((99.0, 98.0), (50e-6, 100e-6)), ((98.0, 99.0), (100e-6, 50e-6))):
        status, figures = wakeup_figures(tmp_path, monkeypatch, capsys, wakeup_record(gains, taus))
        assert status == 0
        # OUT comes within 10 mV of about 100 mV at 0.7 ms plus tau ln(gain / 10)
        expected = [0.7 + tau * 1e3 * math.log(gain / 10) for gain, tau in zip(gains, taus)]
        assert figures["wakeup_ms"] == pytest.approx(expected, abs=0.003)
        assert figures["release_gain_error_pct"] == pytest.approx([100 - gain for gain in gains], abs=0.01)
        assert figures["wakeup_gain_error_pct"] == pytest.approx([2.0], abs=0.01)


def test_wakeup_command_catches_factor_two_and_swapped_sign(tmp_path, monkeypatch, capsys):
    status, figures = wakeup_figures(tmp_path, monkeypatch, capsys,
                                     wakeup_record((100.0, 50.0), (50e-6, 50e-6)))
    assert status == 0
    assert figures["wakeup_gain_error_pct"] == pytest.approx([50.0], abs=0.01)
    status, figures = wakeup_figures(tmp_path, monkeypatch, capsys,
                                     wakeup_record((100.0, -100.0), (50e-6, 50e-6)))
    assert status == 0
    assert figures["wakeup_gain_error_pct"] == pytest.approx([200.0], abs=0.01)
    # a dead channel whose OUT stays at VREF
    status, figures = wakeup_figures(tmp_path, monkeypatch, capsys,
                                     wakeup_record((0.0, 0.0), (50e-6, 50e-6)))
    assert status == 0
    assert figures["wakeup_gain_error_pct"] == pytest.approx([100.0], abs=0.01)


def test_wakeup_command_rejects_bad_records(tmp_path, monkeypatch, capsys):
    record = wakeup_record((100.0, 100.0), (50e-6, 50e-6))
    for name in ("input", "vref", "fs", "pd", "out"):
        keep = [index for index, column_name in enumerate(WAKEUP_NAMES) if column_name != name]
        names = [WAKEUP_NAMES[index] for index in keep]
        status, _ = wakeup_figures(tmp_path, monkeypatch, capsys,
                                   [[row[index] for index in keep] for row in record], names)
        assert status == 1, name
    # an input that never steps
    quiet = [row[:6] + (0.0,) for row in record]
    assert wakeup_figures(tmp_path, monkeypatch, capsys, quiet)[0] == 1
    # fast-settle that never falls
    held = [row[:4] + (1.8,) + row[5:] for row in record]
    assert wakeup_figures(tmp_path, monkeypatch, capsys, held)[0] == 1
    # a single release
    single = [row[:2] + ((1.8 if row[0] < 0.5e-3 else 0.0),) + row[3:] for row in record]
    assert wakeup_figures(tmp_path, monkeypatch, capsys, single)[0] == 1
    # a garbled row
    (tmp_path / "wakeup.dat").write_text("time out pd ready fs vref input\n0 0.6 1.8 0 1.8 0.6 0\n"
                                         "1e-3 0.6 0 0 1.8 x 0\n2e-3 0.6 0 0 0 0.6 0\n")
    assert main(["wakeup", "wakeup.dat", "--releases", "2"]) == 1


def test_startup_command_picks_slowest_line(tmp_path, monkeypatch, capsys):
    print("start-up: two gate lines with unequal settling, in both orders")
    step = 1e-7
    time = [index * step for index in range(int(1e-3 / step) + 1)]
    pd = [1.8 if t < 100e-6 else 0.0 for t in time]
    fast = [1.8 if t < 100e-6 else 1.2 + 0.6 * math.exp(-(t - 100e-6) / 5e-6) for t in time]
    slow = [0.0 if t < 100e-6 else 0.4 * (1 - math.exp(-(t - 100e-6) / 20e-6)) for t in time]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for order in (["fast", "slow"], ["slow", "fast"]):
        columns = {"fast": fast, "slow": slow}
        names = ["time", "pd"] + [f"branch_{name}" for name in order]
        rows = zip(time, pd, *(columns[name] for name in order))
        write_table(tmp_path / "startup.dat", names, rows)
        assert main(["startup", "startup.dat", "--band", "0.5e-3"]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                       if " = " in line)
        # the slow line starts 0.4 V away and must come within 0.5 mV
        assert float(figures["settle_us"]) == pytest.approx(20 * math.log(0.4 / 0.5e-3), rel=0.02)
        assert float(figures["branch_fast_us"]) == pytest.approx(5 * math.log(0.6 / 0.5e-3), rel=0.02)
    write_table(tmp_path / "nobranch.dat", ["time", "pd"], zip(time, pd))
    assert main(["startup", "nobranch.dat", "--band", "0.5e-3"]) == 1


# recovery into the output swing

def recovering(start, tau, step, stop, sign):
    time = [index * step for index in range(int(stop / step) + 1)]
    values = [0.8 if t < start else 0.8 + sign * 0.7 * math.exp(-(t - start) / tau) for t in time]
    return time, values


def test_window_time_from_below_and_above():
    print("window: exponential return from below and from above")
    for sign in (-1, 1):
        time, values = recovering(0.1, 0.5, 1e-4, 5.0, sign)
        settle = window_time(time, values, 0.1, 0.3, 1.3)
        assert settle == pytest.approx(0.5 * math.log(1.4), rel=0.01)


def test_window_time_catches_factor_two():
    time, values = recovering(0.1, 1.0, 1e-4, 5.0, -1)
    settle = window_time(time, values, 0.1, 0.3, 1.3)
    assert settle == pytest.approx(1.0 * math.log(1.4), rel=0.01)
    assert settle > 1.5 * 0.5 * math.log(1.4)


def test_window_time_rejects_unrecovered_and_bad_window():
    time, values = recovering(0.1, 10.0, 1e-3, 2.0, -1)
    with pytest.raises(MeasurementError):
        window_time(time, values, 0.1, 0.3, 1.3)
    time, values = recovering(0.1, 0.5, 1e-3, 5.0, -1)
    with pytest.raises(MeasurementError):
        window_time(time, values, 0.1, 1.3, 0.3)
    with pytest.raises(MeasurementError):
        window_time(time, values, 6.0, 0.3, 1.3)


def test_tail_mean_of_offset_sine_in_both_signs():
    print("mean: 10 Hz sine on an offset, on an uneven time axis")
    time = [0.0]
    while time[-1] < 3.0:
        time.append(time[-1] + (1e-4 if len(time) % 2 else 3e-4))
    for offset in (0.02, -0.04):
        values = [offset + 0.25 * math.sin(2 * math.pi * 10 * t) for t in time]
        assert tail_mean(time, values, 1.0) == pytest.approx(offset, abs=2e-4)
    with pytest.raises(MeasurementError):
        tail_mean(time, values, 5.0)
    with pytest.raises(MeasurementError):
        tail_mean(time, values, 0.0)


def test_recovery_command(tmp_path, monkeypatch, capsys):
    time, out = recovering(0.2, 0.5, 1e-4, 4.0, -1)
    fs = [1.8 if t < 0.2 else 0.0 for t in time]
    vref = [0.6 for t in time]
    # OVL high while OUT is railed, and a 0.05 V ripple in the last second
    ovl = [1.8 if t < 0.5 else (0.05 if 3.5 < t < 3.6 else 0.0) for t in time]
    write_table(tmp_path / "recovery.dat", ["time", "out", "fs", "vref", "ovl"],
                zip(time, out, fs, vref, ovl))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["recovery", "recovery.dat"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["recovery_s"]) == pytest.approx(0.5 * math.log(1.4), rel=0.01)
    # mean of 0.2 - 0.7 exp(-(t - 0.2) / 0.5) over the last second, 3 to 4 s
    mean_shift = 0.2 - 0.7 * 0.5 * (math.exp(-2.8 / 0.5) - math.exp(-3.8 / 0.5))
    assert float(figures["mean_shift_mv"]) == pytest.approx(mean_shift * 1e3, abs=0.05)
    assert float(figures["ovl_peak_v"]) == pytest.approx(0.05)
    write_table(tmp_path / "nofs.dat", ["time", "out", "vref", "ovl"], zip(time, out, vref, ovl))
    assert main(["recovery", "nofs.dat"]) == 1
    write_table(tmp_path / "novref.dat", ["time", "out", "fs", "ovl"], zip(time, out, fs, ovl))
    assert main(["recovery", "novref.dat"]) == 1
    write_table(tmp_path / "noovl.dat", ["time", "out", "fs", "vref"], zip(time, out, fs, vref))
    assert main(["recovery", "noovl.dat"]) == 1
    twice = [1.8 if t < 0.2 or 1.0 < t < 1.1 else 0.0 for t in time]
    write_table(tmp_path / "twice.dat", ["time", "out", "fs", "vref", "ovl"],
                zip(time, out, twice, vref, ovl))
    assert main(["recovery", "twice.dat"]) == 1


# overload steps

OVERLOAD_NAMES = ["time", "out", "ready", "input", "vdda"]
# OUT slews from 0.6 V to its rail in this time after each step
OVERLOAD_RAMP = 10e-6
OVERLOAD_SAMPLE = 0.5e-6


def overload_record(first_tau, second_tau, ready_delays, order=(1, -1)):
    """OUT railed by two input steps and restored, READY falling after each."""
    time = [index * OVERLOAD_SAMPLE for index in range(int(11e-3 / OVERLOAD_SAMPLE) + 1)]
    steps = (1e-3, 6e-3)
    out, ready, input_level = [], [], []
    for t in time:
        level = 0.0
        value = 0.6
        high = 1.8
        for number, (moment, sign, tau, delay) in enumerate(
                zip(steps, order, (first_tau, second_tau), ready_delays)):
            # events fall on samples, whatever the rounding of the sample times
            moment -= 1e-12
            if t >= moment:
                level = 0.025 * sign if number == 0 else 0.0
                rail = 1.79 if sign > 0 else 0.01
                restored = moment + 2.5e-3
                if t < moment + OVERLOAD_RAMP:
                    value = 0.6 + (rail - 0.6) * (t - moment) / OVERLOAD_RAMP
                elif t < restored:
                    value = rail
                else:
                    value = 0.6 + (rail - 0.6) * math.exp(-(t - restored) / tau)
                high = 0.0 if moment + delay <= t < restored + 0.6e-3 else 1.8
        out.append(value)
        ready.append(high)
        input_level.append(level)
    return time, out, ready, input_level, [1.8] * len(time)


def test_overload_command_both_polarities(tmp_path, monkeypatch, capsys):
    print("overload: unequal recoveries and READY delays, both orders of polarity")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for order in ((1, -1), (-1, 1)):
        record = overload_record(50e-6, 100e-6, (12e-6, 9e-6), order)
        write_table(tmp_path / "overload.dat", OVERLOAD_NAMES, zip(*record))
        assert main(["overload", "overload.dat", "--steps", "1e-3", "6e-3",
                     "--low-threshold", "0.15", "--high-threshold-margin", "0.15"]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                       if " = " in line)
        first, second = ("positive", "negative") if order[0] > 0 else ("negative", "positive")
        # OUT rails 1.19 V above or 0.59 V below 0.6 V and enters the window
        # 0.3 to 1.3 V when that distance falls below 0.7 V or 0.3 V
        expected = {"positive": math.log(1.19 / 0.7), "negative": math.log(0.59 / 0.3)}
        assert float(figures[f"{first}_recovery_s"]) == pytest.approx(
            2.5e-3 + 50e-6 * expected[first], rel=0.005)
        assert float(figures[f"{second}_recovery_s"]) == pytest.approx(
            2.5e-3 + 100e-6 * expected[second], rel=0.005)
        assert float(figures[f"{first}_ready_fall_ms"]) == pytest.approx(0.012, abs=0.001)
        assert float(figures[f"{second}_ready_fall_ms"]) == pytest.approx(0.009, abs=0.001)
        # OUT passes 1.65 V (VDDA - 0.15 V) or 0.15 V this far into its ramp
        crossing = {"positive": (1.65 - 0.6) / 1.19 * OVERLOAD_RAMP,
                    "negative": (0.6 - 0.15) / 0.59 * OVERLOAD_RAMP}
        # READY steps low in one sample, so it passes half its swing half a sample early
        fall = {first: 12e-6 - OVERLOAD_SAMPLE / 2, second: 9e-6 - OVERLOAD_SAMPLE / 2}
        delays = {polarity: fall[polarity] - crossing[polarity] for polarity in fall}
        for polarity, delay in delays.items():
            assert float(figures[f"{polarity}_ready_delay_us"]) == pytest.approx(delay * 1e6, abs=0.02)
        assert float(figures["ready_delay_us"]) == pytest.approx(max(delays.values()) * 1e6, abs=0.02)


def test_overload_command_rejects_bad_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, out, ready, level, supply = overload_record(50e-6, 100e-6, (12e-6, 9e-6))
    names = OVERLOAD_NAMES
    write_table(tmp_path / "good.dat", names, zip(time, out, ready, level, supply))
    # a step time where the input does not move
    assert main(["overload", "good.dat", "--steps", "1e-3", "4e-3"]) == 1
    # OUT still railed at the end of a segment
    railed = [1.79 if 1e-3 <= t < 6e-3 else value for t, value in zip(time, out)]
    write_table(tmp_path / "railed.dat", names, zip(time, railed, ready, level, supply))
    assert main(["overload", "railed.dat", "--steps", "1e-3", "6e-3"]) == 1
    # READY that never falls
    write_table(tmp_path / "ready.dat", names, zip(time, out, [1.8] * len(time), level, supply))
    assert main(["overload", "ready.dat", "--steps", "1e-3", "6e-3"]) == 1
    # two steps of one sign
    same = [0.025 if 1e-3 <= t < 6e-3 else (0.05 if t >= 6e-3 else 0.0) for t in time]
    write_table(tmp_path / "same.dat", names, zip(time, out, ready, same, supply))
    assert main(["overload", "same.dat", "--steps", "1e-3", "6e-3"]) == 1
    # no READY column
    write_table(tmp_path / "noready.dat", ["time", "out", "input", "vdda"], zip(time, out, level, supply))
    assert main(["overload", "noready.dat", "--steps", "1e-3", "6e-3"]) == 1
    # no VDDA column
    write_table(tmp_path / "novdda.dat", names[:4], zip(time, out, ready, level))
    assert main(["overload", "novdda.dat", "--steps", "1e-3", "6e-3"]) == 1
    # OUT that slews only to 1.5 V, below the high threshold
    short = [min(value, 1.5) for value in out]
    write_table(tmp_path / "short.dat", names, zip(time, short, ready, level, supply))
    assert main(["overload", "short.dat", "--steps", "1e-3", "6e-3",
                 "--low-threshold", "0.15", "--high-threshold-margin", "0.15"]) == 1


def test_read_transient_merges_repeated_time(tmp_path):
    print("transient table: a repeated time point keeps its last row")
    path = tmp_path / "repeat.dat"
    write_table(path, ["time", "out"], [(0.0, 1.0), (1.0, 2.0), (1.0, 3.0), (2.0, 4.0)])
    table = read_transient(path)
    assert table["time"] == [0.0, 1.0, 2.0]
    assert table["out"] == [1.0, 3.0, 4.0]
    backwards = tmp_path / "backwards.dat"
    write_table(backwards, ["time", "out"], [(0.0, 1.0), (2.0, 2.0), (1.0, 3.0), (3.0, 4.0)])
    with pytest.raises(MeasurementError):
        read_transient(backwards)
    untimed = tmp_path / "untimed.dat"
    write_table(untimed, ["frequency", "out"], [(0.0, 1.0), (1.0, 2.0), (2.0, 3.0)])
    with pytest.raises(MeasurementError):
        read_transient(untimed)


def test_crossings_both_directions():
    print("crossings: a triangle passes 0.5 rising at 0.5 and falling at 1.5")
    time = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 0.0]
    assert crossings(time, values, 0.5, rising=True) == [pytest.approx(0.5)]
    assert crossings(time, values, 0.25, rising=False) == [pytest.approx(1.75)]
    assert crossings(time, values, 2.0, rising=True) == []
    with pytest.raises(MeasurementError):
        crossings(time, values[:2], 0.5, rising=True)


def figures_of(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return figures


# tone on a drifting baseline

def test_tone_fit_on_curved_drift():
    print("tone fit: 10 mV at 10 Hz on a curved 0.2 V drift, uneven samples")
    time = [0.0]
    while time[-1] < 0.3:
        time.append(time[-1] + (50e-6 if len(time) % 3 else 170e-6))
    for amplitude, phase in ((10e-3, 0.3), (20e-3, -2.0)):
        values = [0.4 + 0.5 * t + 3 * t * t + amplitude * math.sin(2 * math.pi * 10 * t + phase) for t in time]
        level, response = tone_fit(time, values, 0.1, 10.0)
        assert abs(response) == pytest.approx(amplitude, rel=1e-4)
        assert cmath.phase(response) == pytest.approx(phase, abs=1e-3)
        # mean of 0.4 + 0.5 t + 3 t^2 from 0.1 to 0.2 s
        assert level == pytest.approx(0.4 + 0.5 * 0.15 + 3 * (0.2 ** 3 - 0.1 ** 3) / 3 / 0.1, abs=1e-5)
    with pytest.raises(MeasurementError):
        tone_fit(time, values, 0.25, 10.0)
    with pytest.raises(MeasurementError):
        tone_fit(time, values[:-1], 0.1, 10.0)


def test_swing_edges_known_curve_in_both_orders():
    print("swing edges: gain falls 2 % at 0.1 V and 1.7 V, levels in either order")
    levels = [0.1, 0.2, 0.3, 0.6, 0.9, 1.5, 1.6, 1.7]
    gains = [98.0, 99.5, 100.0, 100.0, 100.0, 100.0, 99.6, 97.0]
    low, high = swing_edges(levels, gains, 0.6, 0.01)
    # 1 % between 0.5 % at 0.2 V and 2 % at 0.1 V; between 0.4 % at 1.6 V and 3 % at 1.7 V
    assert low == pytest.approx(0.2 - 0.1 / 3, abs=1e-9)
    assert high == pytest.approx(1.6 + 0.1 * 0.6 / 2.6, abs=1e-9)
    assert swing_edges(levels[::-1], gains[::-1], 0.6, 0.01) == (pytest.approx(low), pytest.approx(high))
    # a gain that rises past the band also ends the swing
    assert swing_edges(levels, [103.0] + gains[1:], 0.6, 0.01)[0] == pytest.approx(0.18, abs=1e-9)
    # the reference is the level nearest VREF, not the largest gain
    shifted = swing_edges(levels, [value * (1.015 if level == 0.6 else 1.0) for level, value in zip(levels, gains)],
                          0.6, 0.01)
    share = 0.01 / (1 - 1 / 1.015)
    assert shifted == (pytest.approx(0.6 - 0.3 * share), pytest.approx(0.6 + 0.3 * share))


def test_swing_edges_fail_without_an_edge():
    levels = [0.1, 0.6, 1.7]
    with pytest.raises(MeasurementError):
        swing_edges(levels, [100.0, 100.0, 90.0], 0.6, 0.01)
    with pytest.raises(MeasurementError):
        swing_edges(levels, [90.0, 100.0, 100.0], 0.6, 0.01)
    with pytest.raises(MeasurementError):
        swing_edges(levels, [90.0, 100.0], 0.6, 0.01)
    with pytest.raises(MeasurementError):
        swing_edges(levels, [90.0, float("nan"), 90.0], 0.6, 0.01)


SWING_NAMES = ["time", "out", "fs", "input", "vref", "vdda"]


def swing_record(levels, gain_of, step=100e-6, segment=0.11):
    """Two segments for each stored level, with a 10 Hz tone of either sign and a drift of OUT toward VREF."""
    time = [index * step for index in range(int(2 * len(levels) * segment / step) + 1)]
    rows = []
    for t in time:
        number = min(int(t / segment), 2 * len(levels) - 1)
        local = t - number * segment
        level = levels[number // 2]
        tone = (1 if number % 2 == 0 else -1) * 0.3e-3 * math.sin(2 * math.pi * 10 * (local - 1e-3))
        if local < 1e-3:
            fs, out = 1.8, 0.6
        else:
            fs = 0.0
            drift = (0.6 - level) * 0.02 * (local / segment) ** 2
            out = level + drift + gain_of(level + drift) * tone
        rows.append((t, out, fs, tone, 0.6, 1.8))
    return rows


def test_swing_command_known_edges(tmp_path, monkeypatch, capsys):
    print("swing command: gain 100 between 0.15 and 1.5 V, 90 beyond")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    levels = [0.6, 0.45, 0.3, 0.2, 0.1, 0.05, 0.9, 1.3, 1.45, 1.55, 1.7]
    def gain_of(level):
        return 100.0 if 0.15 <= level <= 1.5 else 90.0
    for order in (levels, levels[::-1]):
        write_table(tmp_path / "swing.dat", SWING_NAMES, swing_record(order, gain_of))
        assert main(["swing", "swing.dat", "--start", "6e-3"]) == 0
        figures = figures_of(capsys)
        assert figures["midband_gain"] == [pytest.approx(100.0, rel=1e-3)]
        # each mean level drifts 0.0067 of its distance toward VREF; the edge lies
        # a tenth of the way from the last flat level to the first 10 % low
        def mean(level):
            return level + 0.00675 * (0.6 - level)
        assert figures["swing_low_v"] == [pytest.approx(mean(0.2) + 0.1 * (mean(0.1) - mean(0.2)), abs=5e-4)]
        assert figures["swing_high_v"] == [pytest.approx(mean(1.45) + 0.1 * (mean(1.55) - mean(1.45)), abs=5e-4)]
        assert figures["swing_high_margin_v"][0] == pytest.approx(1.8 - figures["swing_high_v"][0], abs=1e-5)
        assert len(figures["level_v"]) == len(levels)


def test_swing_command_rejects_bad_records(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    levels = [0.6, 0.3, 0.1, 1.3, 1.7]
    good = swing_record(levels, lambda level: 100.0 if 0.2 <= level <= 1.5 else 90.0)
    # an inverted channel
    write_table(tmp_path / "inverted.dat", SWING_NAMES, swing_record(levels, lambda level: -100.0))
    assert main(["swing", "inverted.dat", "--start", "6e-3"]) == 1
    # an unpaired segment
    write_table(tmp_path / "odd.dat", SWING_NAMES, [row for row in good if row[0] < 0.11 * 9])
    assert main(["swing", "odd.dat", "--start", "6e-3"]) == 1
    # no tone at the input
    write_table(tmp_path / "quiet.dat", SWING_NAMES, [(t, out, fs, 0.0, vref, vdda)
                                                      for t, out, fs, tone, vref, vdda in good])
    assert main(["swing", "quiet.dat", "--start", "6e-3"]) == 1
    # gain flat everywhere: no edge
    flat = swing_record(levels, lambda level: 100.0)
    write_table(tmp_path / "flat.dat", SWING_NAMES, flat)
    assert main(["swing", "flat.dat", "--start", "6e-3"]) == 1
    # no fast-settle column
    write_table(tmp_path / "nofs.dat", ["time", "out", "input", "vref", "vdda"],
                [(row[0], row[1], row[3], row[4], row[5]) for row in good])
    assert main(["swing", "nofs.dat", "--start", "6e-3"]) == 1
    # a tone of one sign in both segments of a level cancels in their difference
    unsigned = [(t, 0.6 + abs(out - 0.6), fs, abs(tone), vref, vdda) for t, out, fs, tone, vref, vdda in good]
    write_table(tmp_path / "unsigned.dat", SWING_NAMES, unsigned)
    assert main(["swing", "unsigned.dat", "--start", "6e-3"]) == 1
    # a period that runs into the next fast-settle hold
    write_table(tmp_path / "good.dat", SWING_NAMES, good)
    assert main(["swing", "good.dat", "--start", "20e-3"]) == 1
    assert main(["swing", "good.dat", "--start", "6e-3"]) == 0


# READY outside the swing

def test_ready_outside_known_answer():
    print("READY outside: 20 us high above the top, 5 us allowed, then 30 us below the bottom")
    time = [0.0, 10e-6, 10.001e-6, 30e-6, 30.001e-6, 50e-6, 50.001e-6, 80e-6, 80.001e-6, 100e-6]
    # OUT above the top (1.8 - 0.25) from 10 to 30 us, below 0.15 V from 50 to 80 us
    output = [0.6, 0.6, 1.7, 1.7, 0.6, 0.6, 0.1, 0.1, 0.6, 0.6]
    supply = [1.8] * len(time)
    ready = [1.8] * len(time)
    total = ready_outside(time, output, [0.0] + ready[1:], supply, 0.15, 0.25, 5e-6)
    assert total == pytest.approx(15e-6 + 25e-6, abs=1e-8)
    assert ready_outside(time, output, [0.0] + ready[1:], supply, 0.15, 0.25, 0.0) == pytest.approx(50e-6, abs=1e-8)
    # READY ramps down over 12 us from each exit, passing half at 6 us, so 1 us counts each
    # time; it rises again at 62 us with OUT still low, and counts to the end
    falling = [0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0, 1.8, 1.8]
    shaped_time = [0.0, 10e-6, 10.001e-6, 22e-6, 22.001e-6, 50e-6, 50.001e-6, 62e-6, 62.001e-6, 100e-6]
    shaped_out = [0.6, 0.6, 1.7, 1.7, 1.7, 0.6, 0.1, 0.1, 0.1, 0.1]
    first_exit = 10e-6 + 1e-9 * 0.95 / 1.1
    second_exit = 50e-6 + 1e-9 * 0.45 / 0.5
    expected = ((16.0005e-6 - first_exit - 5e-6) + (56.0005e-6 - second_exit - 5e-6)
                + (100e-6 - 62.0005e-6))
    total = ready_outside(shaped_time, shaped_out, falling, supply, 0.15, 0.25, 5e-6)
    assert total == pytest.approx(expected, abs=1e-11)
    # swapped: READY high from 6 us after each exit until OUT returns at 25.8 us, or until 62 us
    rising = [1.8 - value for value in falling]
    back = 22.001e-6 + 27.999e-6 * 0.15 / 1.1
    assert ready_outside(shaped_time, shaped_out, rising, supply, 0.15, 0.25, 5e-6) == pytest.approx(
        (back - 16.0005e-6) + (62.0005e-6 - 56.0005e-6), abs=1e-11)
    # a top that follows VDDA: at 1.6 V, 1.4 V lies above 1.6 - 0.25
    level = [1.4] * 3
    assert ready_outside([0.0, 1e-3, 2e-3], level, [0.0, 1.8, 1.8], [1.6] * 3, 0.15, 0.25, 0.0) == \
        pytest.approx(1.5e-3, rel=1e-6)
    assert ready_outside([0.0, 1e-3, 2e-3], level, [0.0, 1.8, 1.8], [1.8] * 3, 0.15, 0.25, 0.0) == 0.0


def test_ready_outside_counts_only_after_the_allowance_and_with_ready_high():
    print("READY outside: a ramp leaves the swing at 1 ms; READY falls at 1.002 or 1.010 ms")
    time = [index * 1e-6 for index in range(3001)]
    output = [0.6 + 1.2 * max(0.0, t - 0.5e-3) / 1e-3 for t in time]
    # OUT passes 1.55 V (1.8 - 0.25) at 0.5 + 0.95 / 1.2 ms
    exit_time = 0.5e-3 + 0.95e-3 / 1.2
    supply = [1.8] * len(time)
    for delay, expected in ((2e-6, 0.0), (10e-6, 5e-6), (40e-6, 35e-6)):
        ready = [0.0 if t < 0.1e-3 or t >= exit_time + delay else 1.8 for t in time]
        total = ready_outside(time, output, ready, supply, 0.15, 0.25, 5e-6)
        assert total == pytest.approx(expected, abs=1.01e-6)
    # a READY that only falls again when OUT has returned counts in full
    ready = [0.0 if t < 0.1e-3 else 1.8 for t in time]
    assert ready_outside(time, output, ready, supply, 0.15, 0.25, 5e-6) == pytest.approx(
        time[-1] - exit_time - 5e-6, abs=1e-6)
    # READY low throughout outside
    ready = [1.8 if t < exit_time else 0.0 for t in time]
    assert ready_outside(time, output, ready, supply, 0.15, 0.25, 5e-6) == pytest.approx(0.0, abs=1e-6)


def test_ready_outside_rejects_bad_input():
    time = [0.0, 1.0, 2.0]
    with pytest.raises(MeasurementError):
        ready_outside(time, [0.6, 0.6], [0.0, 1.8, 1.8], [1.8] * 3, 0.15, 0.25, 5e-6)
    with pytest.raises(MeasurementError):
        ready_outside(time, [0.6] * 3, [0.0, 0.0, 0.0], [1.8] * 3, 0.15, 0.25, 5e-6)
    with pytest.raises(MeasurementError):
        ready_outside(time, [0.6] * 3, [0.0, 1.8, 1.8], [1.8] * 3, 1.7, 0.25, 5e-6)
    with pytest.raises(MeasurementError):
        ready_outside(time, [0.6, float("nan"), 0.6], [0.0, 1.8, 1.8], [1.8] * 3, 0.15, 0.25, 5e-6)


def test_ready_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = [index * 1e-6 for index in range(201)]
    output = [0.1 if 50 <= index < 150 else 0.6 for index in range(201)]
    ready = [0.0 if index < 20 else 1.8 for index in range(201)]
    write_table(tmp_path / "ready.dat", ["time", "out", "ready", "vdda"], zip(time, output, ready, [1.8] * 201))
    arguments = ["ready", "ready.dat", "--swing-low", "0.15", "--swing-high-margin", "0.25"]
    assert main(arguments) == 0
    # OUT passes 0.15 V at 49.9 us and again at 149.1 us
    assert figures_of(capsys)["ready_outside_us"] == [pytest.approx(99.2 - 5.0, abs=0.01)]
    assert main(arguments + ["--allowance", "20e-6"]) == 0
    assert figures_of(capsys)["ready_outside_us"] == [pytest.approx(99.2 - 20.0, abs=0.01)]
    write_table(tmp_path / "novdda.dat", ["time", "out", "ready"], zip(time, output, ready))
    assert main(["ready", "novdda.dat", "--swing-low", "0.15", "--swing-high-margin", "0.25"]) == 1
    with pytest.raises(SystemExit):
        main(["ready", "ready.dat", "--swing-low", "0.15"])


def test_wakeup_and_overload_print_ready_outside(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    record = overload_record(50e-6, 100e-6, (12e-6, 9e-6))
    write_table(tmp_path / "overload.dat", OVERLOAD_NAMES, zip(*record))
    swing = ["--swing-low", "0.15", "--swing-high-margin", "0.25"]
    assert main(["overload", "overload.dat", "--steps", "1e-3", "6e-3"] + swing) == 0
    figures = figures_of(capsys)
    # OUT passes 1.55 V and 0.15 V in its ramps; READY falls 12 and 9 us after each step
    exits = {"positive": 1e-3 + (1.55 - 0.6) / 1.19 * OVERLOAD_RAMP,
             "negative": 6e-3 + (0.6 - 0.15) / 0.59 * OVERLOAD_RAMP}
    falls = {"positive": 1e-3 + 12e-6 - OVERLOAD_SAMPLE / 2, "negative": 6e-3 + 9e-6 - OVERLOAD_SAMPLE / 2}
    # the restored OUT decays back into the swing after READY rises again 0.6 ms after the restore
    expected = sum(max(0.0, falls[polarity] - exits[polarity] - 5e-6) for polarity in exits)
    assert figures["ready_outside_us"] == [pytest.approx(expected * 1e6, abs=0.5)]
    assert main(["overload", "overload.dat", "--steps", "1e-3", "6e-3", "--swing-low", "0.15"]) == 1
    assert main(["overload", "overload.dat", "--steps", "1e-3", "6e-3",
                     "--low-threshold", "0.15", "--high-threshold-margin", "0.15"]) == 0
    assert "ready_outside_us" not in figures_of(capsys)


# steps

STEPS_NAMES = ["time", "out", "ready", "input", "vdda"]


def steps_record(steps, sample=1e-6, stop=8e-3):
    """OUT follows 100 times each input change from 0.6 V; a railing step is restored after 1 ms.

    steps: (time, input level, restored) for each change.
    """
    time = [index * sample for index in range(int(stop / sample) + 1)]
    rows = []
    for t in time:
        level, out, ready = 0.0, 0.6, 0.0 if t < 0.5e-3 else 1.8
        base = 0.6
        for moment, new_level, restored in steps:
            if t < moment:
                break
            target = base + 100 * (new_level - level)
            level = new_level
            clipped = min(max(target, 0.02), 1.78)
            if restored and t >= moment + 1e-3:
                base = 0.6
                out = 0.6
                ready = 1.8
            else:
                base = clipped if not restored else base
                out = clipped
                ready = 0.0 if (clipped < 0.13 or clipped > 1.65) and t >= moment + 3e-6 else 1.8
        rows.append((t, out, ready, level, 1.8))
    return rows


def test_steps_command_counts_unrestored_and_ready_outside(tmp_path, monkeypatch, capsys):
    print("steps: +4 mV in the swing, +9 mV above it with READY high, -20 mV restored")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    steps = [(1e-3, 4e-3, False), (2.5e-3, 0.0, False), (4e-3, 9e-3, False), (5.5e-3, 0.0, False),
             (6e-3, -20e-3, True)]
    write_table(tmp_path / "steps.dat", STEPS_NAMES, steps_record(steps))
    arguments = ["steps", "steps.dat", "--steps", "1e-3", "2.5e-3", "4e-3", "5.5e-3", "6e-3",
                 "--swing-low", "0.15", "--swing-high-margin", "0.25"]
    assert main(arguments) == 0
    figures = figures_of(capsys)
    assert figures["step_1_peak_v"] == [pytest.approx(1.0, abs=1e-6)]
    assert figures["step_3_peak_v"] == [pytest.approx(1.5, abs=1e-6)]
    assert figures["step_4_peak_v"] == [pytest.approx(0.6, abs=1e-6)]
    assert figures["step_5_peak_v"] == [pytest.approx(0.02, abs=1e-6)]
    assert [figures[f"step_{number}_restored"][0] for number in range(1, 6)] == [1, 1, 1, 1, 1]
    # 1.5 V lies inside 1.8 - 0.25; the -20 mV step is low 3 us after it rails
    assert figures["steps_unrestored"] == [0]
    assert figures["ready_outside_us"] == [pytest.approx(0.0, abs=1e-6)]
    # a narrower top: 1.5 V lies outside for 1.5 ms with READY high, and the record ends there
    assert main(arguments[:-1] + ["0.35"]) == 0
    figures = figures_of(capsys)
    assert figures["step_3_restored"] == [0]
    assert figures["steps_unrestored"] == [1]
    assert figures["ready_outside_us"] == [pytest.approx(1500.0 - 5.0, abs=1.5)]


def test_steps_command_catches_a_step_left_railed(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for level in (-20e-3, 20e-3):
        steps = [(1e-3, level, False), (4e-3, 0.0, False)]
        write_table(tmp_path / "steps.dat", STEPS_NAMES, steps_record(steps, stop=5e-3))
        assert main(["steps", "steps.dat", "--steps", "1e-3", "4e-3",
                     "--swing-low", "0.15", "--swing-high-margin", "0.25"]) == 0
        figures = figures_of(capsys)
        # railed and never restored, so the return to zero rails it the other way
        assert figures["step_1_restored"] == [0]
        assert figures["step_2_restored"] == [0]
        assert figures["steps_unrestored"] == [2]
        assert figures["step_1_peak_v"] == [pytest.approx(1.78 if level > 0 else 0.02)]


def test_steps_command_rejects_bad_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    steps = [(1e-3, 4e-3, False), (2.5e-3, 0.0, False)]
    record = steps_record(steps, stop=4e-3)
    swing = ["--swing-low", "0.15", "--swing-high-margin", "0.25"]
    write_table(tmp_path / "steps.dat", STEPS_NAMES, record)
    # a step time where the input does not move
    assert main(["steps", "steps.dat", "--steps", "1e-3", "2e-3"] + swing) == 1
    # a step beyond the record
    assert main(["steps", "steps.dat", "--steps", "1e-3", "5e-3"] + swing) == 1
    # READY low before the first step
    write_table(tmp_path / "late.dat", STEPS_NAMES, [(t, out, 0.0 if t < 1.5e-3 else ready, level, vdda)
                                                     for t, out, ready, level, vdda in record])
    assert main(["steps", "late.dat", "--steps", "1e-3", "2.5e-3"] + swing) == 1
    # no input column
    write_table(tmp_path / "noinput.dat", ["time", "out", "ready", "vdda"],
                [(row[0], row[1], row[2], row[4]) for row in record])
    assert main(["steps", "noinput.dat", "--steps", "1e-3", "2.5e-3"] + swing) == 1
    assert main(["steps", "steps.dat", "--steps", "1e-3", "2.5e-3"] + swing) == 0

