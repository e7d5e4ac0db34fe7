"""Known answers for the bench measurements."""

import cmath
import math

import pytest

from measure.__main__ import main
from measure.table import read_table, read_transient
from measure.waveform import (MeasurementError, band_edges, crossings,
                              gain_error, phase_margin, settle_time,
                              tail_mean, window_time, worst)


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
        assert main(["overload", "overload.dat", "--steps", "1e-3", "6e-3"]) == 0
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
    assert main(["overload", "short.dat", "--steps", "1e-3", "6e-3"]) == 1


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
