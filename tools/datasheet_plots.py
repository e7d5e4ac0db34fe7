#!/usr/bin/env python3
"""Datasheet curves."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.table import column, read_table, read_transient  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (6.0, 3.4)


def run_file(run, bench, corner, name):
    """A file that a bench wrote in one run folder of a signoff run."""
    path = os.path.join(run, "spec", bench, corner, name)
    if not os.path.exists(path):
        raise MeasurementError(f"{path} is missing; run the channel's sign-off first")
    return path


def save(figure, output, name):
    path = os.path.join(output, name)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}")


def gain(run, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = run_file(run, "ac", corner, "ac.dat")
        table = read_table(path)
        axes.semilogx(column(table, "frequency", path), column(table, "gain_db", path), label=corner)
    axes.set_xlim(1e-3, 1e6)
    axes.set_ylim(-20, 45)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, output, "gain.png")


def noise(run, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = run_file(run, "noise", corner, "noise.dat")
        table = read_table(path)
        density = [1e9 * value for value in column(table, "input_density", path)]
        axes.loglog(column(table, "frequency", path), density, label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, output, "noise_density.png")


def transient(run, output, bench, name, signals, title):
    """OUT above and the logic pins below, against time in milliseconds."""
    path = run_file(run, bench, "tt", f"{bench}.dat")
    table = read_transient(path)
    time = [1e3 * value for value in column(table, "time", path)]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time, column(table, "out", path), color="black", label="OUT")
    upper.set_ylabel("OUT (V)")
    upper.set_title(title)
    upper.grid(True, alpha=0.3)
    for offset, signal in enumerate(signals):
        level = column(table, signal, path)
        high = max(level) if max(level) > 0.5 else 1.0
        lower.plot(time, [1.2 * offset + value / high for value in level], label=signal.upper())
    lower.set_yticks([1.2 * offset + 0.5 for offset in range(len(signals))])
    lower.set_yticklabels([signal.upper() for signal in signals])
    lower.set_xlabel("Time (ms)")
    lower.grid(True, alpha=0.3)
    save(figure, output, name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/channel",
                        help="the output folder of 'signoff run signoff/channel.toml'")
    parser.add_argument("--output", default="doc")
    arguments = parser.parse_args()

    try:
        print("datasheet_plots: gain against frequency")
        gain(arguments.run, arguments.output)
        print("datasheet_plots: input noise density")
        noise(arguments.run, arguments.output)
        print("datasheet_plots: wake-up")
        transient(arguments.run, arguments.output, "wakeup", "wakeup.png",
                  ["pd", "fs", "ready"], "Wake-up and a 20 us power-down pulse, tt")
        print("datasheet_plots: overload restore")
        transient(arguments.run, arguments.output, "overload", "overload.png",
                  ["ovl", "fs", "ready"], "+50 mV and -50 mV steps, restore after 64 cycles, tt")
    except MeasurementError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
