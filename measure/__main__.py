"""Bench figures from written tables."""

import argparse
import cmath
import math
import os
import sys

from measure.table import column, read_table, read_transient
from measure.waveform import (MeasurementError, band_edges, crossings,
                              gain_error, phase_margin, ready_outside,
                              settle_time, swing_edges, tail_mean, tone_fit,
                              value_at_time, window_time, worst)


def _path(name):
    # Benches write into their run folder, which signoff names in SIGNOFF_DIR.
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def _falling_edges(time, level):
    """Times at which a logic waveform falls through half of its swing."""
    threshold = (max(level) + min(level)) / 2
    if max(level) - min(level) < 0.5:
        raise MeasurementError("the logic waveform never switches")
    return crossings(time, level, threshold, rising=False)


def band(arguments):
    path = _path(arguments.table)
    table = read_table(path)
    midband, lower, upper = band_edges(column(table, "frequency", path),
                                       column(table, "gain_db", path),
                                       arguments.midband)
    print(f"gain_db = {midband:.6g}")
    print(f"f_low_hz = {lower:.6g}")
    print(f"f_high_hz = {upper:.6g}")


def loop(arguments):
    for name in arguments.tables:
        path = _path(name + ".dat")
        table = read_table(path)
        margin = phase_margin(column(table, "frequency", path),
                              column(table, "loop_db", path),
                              column(table, "loop_phase", path))
        print(f"pm_{name}_deg = {margin:.6g}")


def _transient_output(name):
    """A transient table, its path, its time axis and OUT."""
    path = _path(name)
    table = read_transient(path)
    return path, table, column(table, "time", path), column(table, "out", path)


def wakeup(arguments):
    path, table, time, output = _transient_output(arguments.table)
    reference = column(table, "vref", path)
    differential = column(table, "input", path)
    releases = _falling_edges(time, column(table, "pd", path))
    if len(releases) != arguments.releases:
        raise MeasurementError(f"{len(releases)} power-down releases, {arguments.releases} expected")
    holds = _falling_edges(time, column(table, "fs", path))
    errors = []
    for release in releases:
        moment = release + arguments.after
        settle = settle_time(time, output, release, arguments.band, moment)
        print(f"wakeup_ms = {settle * 1e3:.6g}")

        # the input capacitors store the input where fast-settle falls
        stored = [edge for edge in holds if release < edge < moment]
        if len(stored) != 1:
            raise MeasurementError(f"fast-settle falls {len(stored)} times after the release at {release:.6g} s")
        errors.append(gain_error(time, output, reference, differential, stored[0], moment,
                                 arguments.gain, arguments.least))
        print(f"release_gain_error_pct = {errors[-1]:.6g}")
    print(f"wakeup_gain_error_pct = {worst(errors):.6g}")
    _print_ready_outside(arguments, path, table)


def _one_release(name, signal, what):
    """The table, its time axis and the one falling edge of a control signal."""
    path = _path(name)
    table = read_transient(path)
    time = column(table, "time", path)
    releases = _falling_edges(time, column(table, signal, path))
    if len(releases) != 1:
        raise MeasurementError(f"{len(releases)} {what} releases, one expected")
    return path, table, time, releases[0]


def startup(arguments):
    path, table, time, release = _one_release(arguments.table, "pd", "power-down")
    branches = [name for name in table if name.startswith("branch_")]
    if not branches:
        raise MeasurementError(f"{path}: no branch lines")
    settles = []
    for name in branches:
        settles.append(settle_time(time, table[name], release, arguments.band, time[-1]))
        print(f"{name}_us = {settles[-1] * 1e6:.6g}")
    print(f"settle_us = {worst(settles) * 1e6:.6g}")


def recovery(arguments):
    path, table, time, release = _one_release(arguments.table, "fs", "fast-settle")
    output = column(table, "out", path)
    settle = window_time(time, output, release, arguments.low, arguments.high)
    print(f"recovery_s = {settle:.6g}")
    shift = [out - reference for out, reference in zip(output, column(table, "vref", path))]
    print(f"mean_shift_mv = {tail_mean(time, shift, arguments.average) * 1e3:.6g}")
    overload = column(table, "ovl", path)
    print(f"ovl_peak_v = {max(v for t, v in zip(time, overload) if t >= time[-1] - arguments.average):.6g}")

    # the largest excursion after the release, and OVL over the same span
    print(f"out_peak_v = {max(v for t, v in zip(time, output) if t >= release):.6g}")
    print(f"ovl_release_peak_v = {max(v for t, v in zip(time, overload) if t >= release):.6g}")


def baseline(arguments):
    for polarity in ("positive", "negative"):
        path, table, time, output = _transient_output(f"baseline_{polarity}.dat")
        offset = [out - reference for out, reference in zip(output, column(table, "vref", path))]
        differential = column(table, "input", path)
        step = value_at_time(time, differential, time[-1]) - value_at_time(time, differential, time[0])
        if (step > 0) != (polarity == "positive") or abs(step) < arguments.least:
            raise MeasurementError(f"{path}: the input steps by {step * 1e3:.3g} mV")
        moment = crossings(time, differential, value_at_time(time, differential, time[0]) + step / 2,
                           rising=step > 0)
        if len(moment) != 1:
            raise MeasurementError(f"{path}: the input steps {len(moment)} times")

        # a channel that does not amplify never leaves the band
        peak = max(abs(value) for t, value in zip(time, offset) if t >= moment[0])
        if peak < arguments.reach * arguments.gain * abs(step):
            raise MeasurementError(f"{path}: OUT moves by {peak * 1e3:.3g} mV, "
                                   f"less than {arguments.reach:.0%} of {arguments.gain:g} times the step")
        settle = window_time(time, offset, moment[0], -arguments.band, arguments.band)
        print(f"{polarity}_peak_mv = {peak * 1e3:.6g}")
        print(f"{polarity}_return_s = {settle:.6g}")


def _first_crossing(time, values, start, level, rising):
    """First time after start at which the values pass the level in one direction."""
    later = [moment for moment in crossings(time, values, level, rising) if moment > start]
    if not later:
        direction = "rises above" if rising else "falls below"
        raise MeasurementError(f"OUT never {direction} {level:.3g} V after {start} s")
    return later[0]


def overload(arguments):
    path, table, time, output = _transient_output(arguments.table)
    ready = column(table, "ready", path)
    differential = column(table, "input", path)
    supply = column(table, "vdda", path)
    steps = sorted(arguments.steps)
    # each step's record ends just before the next step
    ends = [moment - arguments.edge for moment in steps[1:]] + [time[-1]]
    seen = set()
    delays = []
    for step, end in zip(steps, ends):
        # name each step by the sign of the input's change across it
        change = (value_at_time(time, differential, step + arguments.edge)
                  - value_at_time(time, differential, step - arguments.edge))
        if abs(change) < arguments.least:
            raise MeasurementError(f"the input changes by {change * 1e3:.3g} mV at {step} s")
        polarity = "positive" if change > 0 else "negative"
        if polarity in seen:
            raise MeasurementError(f"two {polarity} steps")
        seen.add(polarity)

        # READY must be high at the step and fall after it
        if value_at_time(time, ready, step) < (max(ready) + min(ready)) / 2:
            raise MeasurementError(f"READY is low at the {polarity} step")
        inside = [index for index, moment in enumerate(time) if moment <= end]
        segment_time = [time[index] for index in inside]
        falls = [edge for edge in _falling_edges(segment_time, [ready[index] for index in inside])
                 if edge > step]
        if not falls:
            raise MeasurementError(f"READY never falls after the {polarity} step")

        # from OUT passing the detector's nominal threshold to READY's fall
        if polarity == "positive":
            threshold = value_at_time(time, supply, step) - arguments.high_threshold_margin
        else:
            threshold = arguments.low_threshold
        crossing = _first_crossing(segment_time, [output[index] for index in inside], step,
                                   threshold, polarity == "positive")
        delays.append(falls[0] - crossing)

        settle = window_time(segment_time, [output[index] for index in inside], step,
                             arguments.low, arguments.high)
        print(f"{polarity}_ready_fall_ms = {(falls[0] - step) * 1e3:.6g}")
        print(f"{polarity}_ready_delay_us = {delays[-1] * 1e6:.6g}")
        print(f"{polarity}_recovery_s = {settle:.6g}")
    print(f"ready_delay_us = {worst(delays) * 1e6:.6g}")
    _print_ready_outside(arguments, path, table)


def _ready_outside_time(arguments, path, table):
    """Time with READY high while OUT lies outside the swing, in seconds."""
    return ready_outside(column(table, "time", path), column(table, "out", path),
                         column(table, "ready", path), column(table, "vdda", path),
                         arguments.swing_low, arguments.swing_high_margin, arguments.allowance)


def _print_ready_outside(arguments, path, table):
    if arguments.swing_low is None and arguments.swing_high_margin is None:
        return
    if arguments.swing_low is None or arguments.swing_high_margin is None:
        raise MeasurementError("the swing needs both --swing-low and --swing-high-margin")
    print(f"ready_outside_us = {_ready_outside_time(arguments, path, table) * 1e6:.6g}")


def ready(arguments):
    path = _path(arguments.table)
    _print_ready_outside(arguments, path, read_transient(path))


def steps(arguments):
    path, table, time, output = _transient_output(arguments.table)
    signal = column(table, "ready", path)
    differential = column(table, "input", path)
    supply = column(table, "vdda", path)
    moments = sorted(arguments.steps)
    if not time[0] < moments[0] - arguments.edge or moments[-1] + arguments.edge >= time[-1]:
        raise MeasurementError("a step lies outside the record")
    half = (max(signal) + min(signal)) / 2
    if value_at_time(time, signal, moments[0] - arguments.edge) < half:
        raise MeasurementError("READY is low before the first step")
    # each step's record ends just before the next step
    ends = [moment - arguments.edge for moment in moments[1:]] + [time[-1]]
    unrestored = 0
    for number, (step, end) in enumerate(zip(moments, ends), start=1):
        change = (value_at_time(time, differential, step + arguments.edge)
                  - value_at_time(time, differential, step - arguments.edge))
        if abs(change) < arguments.least:
            raise MeasurementError(f"the input changes by {change * 1e3:.3g} mV at {step} s")
        inside = [value for moment, value in zip(time, output) if step <= moment <= end]
        peak = max(inside) if change > 0 else min(inside)
        final = value_at_time(time, output, end)
        top = value_at_time(time, supply, end) - arguments.swing_high_margin
        restored = (arguments.swing_low <= final <= top
                    and value_at_time(time, signal, end) > half)
        unrestored += 0 if restored else 1
        print(f"step_{number}_input_mv = {change * 1e3:.6g}")
        print(f"step_{number}_peak_v = {peak:.6g}")
        print(f"step_{number}_end_v = {final:.6g}")
        print(f"step_{number}_restored = {1 if restored else 0}")
    print(f"ready_outside_us = {_ready_outside_time(arguments, path, table) * 1e6:.6g}")
    print(f"steps_unrestored = {unrestored}")


def swing(arguments):
    path, table, time, output = _transient_output(arguments.table)
    differential = column(table, "input", path)
    reference = column(table, "vref", path)
    supply = column(table, "vdda", path)
    releases = _falling_edges(time, column(table, "fs", path))
    closes = crossings(time, column(table, "fs", path),
                       (max(column(table, "fs", path)) + min(column(table, "fs", path))) / 2, rising=True)
    if len(releases) % 2:
        raise MeasurementError(f"fast-settle falls {len(releases)} times, not in pairs")
    levels, gains, phases = [], [], []
    # each level runs twice, with the tone's sign swapped
    for first, second in zip(releases[0::2], releases[1::2]):
        for release in (first, second):
            start = release + arguments.start
            if any(start < close < start + 1.0 / arguments.frequency for close in closes):
                raise MeasurementError(f"fast-settle closes within the period after {release:.6g} s")
        level, response = tone_fit(time, output, first + arguments.start, arguments.frequency,
                                   subtract=second + arguments.start)
        _, stimulus = tone_fit(time, differential, first + arguments.start, arguments.frequency,
                               subtract=second + arguments.start)
        if abs(stimulus) < arguments.least:
            raise MeasurementError(f"no tone at the input after {first:.6g} s")
        ratio = response / stimulus
        # a raised lower edge leads by up to 90 deg; an inverted channel is near 180 deg
        if abs(math.degrees(cmath.phase(ratio))) > arguments.phase:
            raise MeasurementError(f"the tone's phase is {math.degrees(cmath.phase(ratio)):.3g} deg "
                                   f"after {first:.6g} s")
        levels.append(level)
        gains.append(abs(ratio))
        phases.append(math.degrees(cmath.phase(ratio)))
    middle = value_at_time(time, reference, time[-1])
    low, high = swing_edges(levels, gains, middle, arguments.tolerance)
    centre = min(range(len(levels)), key=lambda index: abs(levels[index] - middle))
    for level, gain, phase in sorted(zip(levels, gains, phases)):
        print(f"level_v = {level:.6g}")
        print(f"gain_change_pct = {100 * (gain / gains[centre] - 1):.6g}")
        print(f"gain_phase_deg = {phase:.6g}")
    print(f"midband_gain = {gains[centre]:.6g}")
    print(f"swing_low_v = {low:.6g}")
    print(f"swing_high_v = {high:.6g}")
    print(f"swing_high_margin_v = {min(supply) - high:.6g}")


def _swing_arguments(command, required):
    command.add_argument("--swing-low", type=float, required=required, help="bottom of OUT's swing, V")
    command.add_argument("--swing-high-margin", type=float, required=required,
                         help="top of OUT's swing below VDDA, V")
    command.add_argument("--allowance", type=float, default=5e-6,
                         help="time after OUT leaves its swing before READY must be low, s")


def output_swing(arguments):
    path = _path(arguments.table)
    table = read_table(path)
    levels = column(table, "level", path)
    gains = column(table, "gain", path)
    reference = column(table, "vref", path)
    supply = column(table, "vdda", path)
    low, high = swing_edges(levels, gains, sum(reference) / len(reference), arguments.tolerance)
    print(f"swing_low_v = {low:.6g}")
    print(f"swing_high_v = {high:.6g}")
    print(f"swing_high_margin_v = {max(supply) - high:.6g}")

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("band", help="gain and -3 dB edges of an ac table")
    command.add_argument("table")
    command.add_argument("--midband", type=float, default=10.0)
    command.set_defaults(run=band)

    command = commands.add_parser("loop", help="phase margin of return-ratio tables")
    command.add_argument("tables", nargs="+")
    command.set_defaults(run=loop)

    command = commands.add_parser("wakeup", help="settling and gain after each power-down release")
    command.add_argument("table")
    command.add_argument("--releases", type=int, required=True)
    command.add_argument("--band", type=float, default=0.010)
    command.add_argument("--after", type=float, default=4e-3, help="time of the final value after each release, s")
    command.add_argument("--gain", type=float, default=100.0, help="gain from the input to OUT - VREF")
    command.add_argument("--least", type=float, default=0.5e-3, help="smallest input change, V")
    _swing_arguments(command, required=False)
    command.set_defaults(run=wakeup)

    command = commands.add_parser("startup", help="settling of every bias line")
    command.add_argument("table")
    command.add_argument("--band", type=float, required=True, help="band of each line about its final value, V")
    command.set_defaults(run=startup)

    command = commands.add_parser("recovery", help="return of OUT into its swing after fast-settle")
    command.add_argument("table")
    command.add_argument("--low", type=float, default=0.3)
    command.add_argument("--high", type=float, default=1.3)
    command.add_argument("--average", type=float, default=1.0, help="span of the final mean and OVL peak, s")
    command.set_defaults(run=recovery)

    command = commands.add_parser("output-swing", help="swing of the amplifier from its gain at each level")
    command.add_argument("table")
    command.add_argument("--tolerance", type=float, default=0.01, help="relative change of the gain")
    command.set_defaults(run=output_swing)

    command = commands.add_parser("baseline", help="return of OUT near VREF after a step of each polarity")
    command.add_argument("--band", type=float, default=0.1, help="band about VREF, V")
    command.add_argument("--gain", type=float, default=100.0, help="gain from the input to OUT - VREF")
    command.add_argument("--reach", type=float, default=0.8, help="least share of the ideal excursion")
    command.add_argument("--least", type=float, default=1e-3, help="smallest input step, V")
    command.set_defaults(run=baseline)

    command = commands.add_parser("overload", help="READY's fall and OUT's return after input steps")
    command.add_argument("table")
    command.add_argument("--steps", type=float, nargs="+", required=True, help="step times, s")
    command.add_argument("--low", type=float, default=0.3)
    command.add_argument("--high", type=float, default=1.3)
    command.add_argument("--edge", type=float, default=20e-6, help="span either side of a step, s")
    command.add_argument("--least", type=float, default=10e-3, help="smallest input change, V")
    command.add_argument("--low-threshold", type=float, default=0.18,
                         help="the detector's nominal low threshold, V")
    command.add_argument("--high-threshold-margin", type=float, default=0.35,
                         help="the detector's nominal high threshold below VDDA, V")
    _swing_arguments(command, required=False)
    command.set_defaults(run=overload)

    command = commands.add_parser("ready", help="READY high while OUT lies outside its swing")
    command.add_argument("table")
    _swing_arguments(command, required=True)
    command.set_defaults(run=ready)

    command = commands.add_parser("steps", help="restore or swing after each input step")
    command.add_argument("table")
    command.add_argument("--steps", type=float, nargs="+", required=True, help="step times, s")
    command.add_argument("--edge", type=float, default=20e-6, help="span either side of a step, s")
    command.add_argument("--least", type=float, default=1e-3, help="smallest input change, V")
    _swing_arguments(command, required=True)
    command.set_defaults(run=steps)

    command = commands.add_parser("swing", help="output range of the 10 Hz gain within its tolerance")
    command.add_argument("table")
    command.add_argument("--start", type=float, required=True, help="start of the period after each release, s")
    command.add_argument("--frequency", type=float, default=10.0, help="tone frequency, Hz")
    command.add_argument("--tolerance", type=float, default=0.01, help="relative change of the gain")
    command.add_argument("--least", type=float, default=1e-5, help="smallest input tone, V")
    command.add_argument("--phase", type=float, default=100.0, help="largest phase of the gain, deg")
    command.set_defaults(run=swing)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasurementError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
