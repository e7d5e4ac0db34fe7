"""Bench figures from written tables."""

import argparse
import os
import sys

from measure.table import column, read_table
from measure.waveform import (MeasurementError, band_edges, phase_margin,
                              settle_time, tail_mean, window_time, worst)


def _path(name):
    # Benches write into their run folder, which signoff names in SIGNOFF_DIR.
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def _falling_edges(time, level):
    """Times at which a logic waveform falls through half of its swing."""
    threshold = (max(level) + min(level)) / 2
    if max(level) - min(level) < 0.5:
        raise MeasurementError("the logic waveform never switches")
    edges = []
    for index in range(len(time) - 1):
        if level[index] >= threshold > level[index + 1]:
            share = (level[index] - threshold) / (level[index] - level[index + 1])
            edges.append(time[index] + share * (time[index + 1] - time[index]))
    return edges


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


def wakeup(arguments):
    path = _path(arguments.table)
    table = read_table(path)
    time = column(table, "time", path)
    output = column(table, "out", path)
    releases = _falling_edges(time, column(table, "pd", path))
    if len(releases) != arguments.releases:
        raise MeasurementError(f"{len(releases)} power-down releases, {arguments.releases} expected")
    for release in releases:
        settle = settle_time(time, output, release, arguments.band, release + arguments.after)
        print(f"wakeup_ms = {settle * 1e3:.6g}")


def _one_release(name, signal, what):
    """The table, its time axis and the one falling edge of a control signal."""
    path = _path(name)
    table = read_table(path)
    time = column(table, "time", path)
    releases = _falling_edges(time, column(table, signal, path))
    if len(releases) != 1:
        raise MeasurementError(f"{len(releases)} {what} releases, one expected")
    return path, table, time, releases[0]


def startup(arguments):
    path, table, time, release = _one_release(arguments.table, "pd", "power-down")
    branches = [name for name in table if name.startswith("branch_")]
    if not branches:
        raise MeasurementError(f"{path}: no branch currents")
    settles = []
    for name in branches:
        current = table[name]
        band_amps = arguments.share * abs(current[-1])
        settles.append(settle_time(time, current, release, band_amps, time[-1]))
        print(f"{name}_us = {settles[-1] * 1e6:.6g}")
    print(f"settle_us = {worst(settles) * 1e6:.6g}")


def recovery(arguments):
    path, table, time, release = _one_release(arguments.table, "fs", "fast-settle")
    output = column(table, "out", path)
    settle = window_time(time, output, release, arguments.low, arguments.high)
    print(f"recovery_s = {settle:.6g}")
    shift = [out - reference for out, reference in zip(output, column(table, "vref", path))]
    print(f"mean_shift_mv = {tail_mean(time, shift, arguments.average) * 1e3:.6g}")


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

    command = commands.add_parser("wakeup", help="settling after each power-down release")
    command.add_argument("table")
    command.add_argument("--releases", type=int, required=True)
    command.add_argument("--band", type=float, default=0.010)
    command.add_argument("--after", type=float, default=4e-3)
    command.set_defaults(run=wakeup)

    command = commands.add_parser("startup", help="settling of every bias branch")
    command.add_argument("table")
    command.add_argument("--share", type=float, default=0.02)
    command.set_defaults(run=startup)

    command = commands.add_parser("recovery", help="return of OUT into its swing after fast-settle")
    command.add_argument("table")
    command.add_argument("--low", type=float, default=0.3)
    command.add_argument("--high", type=float, default=1.3)
    command.add_argument("--average", type=float, default=1.0, help="span of the final mean, s")
    command.set_defaults(run=recovery)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasurementError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
