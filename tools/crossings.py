#!/usr/bin/env python3
"""Benches at the crossings of the specification's ranges."""

import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys
import time
import tomllib

CHANNEL_CONFIG = "benches/crossings.toml"
BLOCK_CONFIG = "benches/blocks/crossings.toml"

# channel benches, longest first, without function
CHANNEL_BENCHES = ["overload", "wakeup", "recovery", "recovery_negative", "baseline", "output_swing", "power",
                   "powerdown", "startup", "stability", "ac", "noise",
                   "cmrr", "detector"]

# channel benches whose deck is a block deck, with no sequencer supply
BLOCK_DECKS = {"detector"}

# name, process, supply, temperature, passives, corner, moved settings
CROSSINGS = [
    ("ff_1v60_70c", "ff", 1.6, 70, "low", "ff_hot", ["vdd=1.6", "vddd=1.6"]),
    ("ss_1v95_0c", "ss", 1.95, 0, "high", "ss_cold", ["vdd=1.95", "vddd=1.95"]),
    ("tt_1v80_0c", "tt", 1.8, 0, "nominal", "tt", ["temp=0"]),
    ("tt_1v80_70c", "tt", 1.8, 70, "nominal", "tt", ["temp=70"]),
    ("ss_low_rc", "ss", 1.6, 0, "low", "ss_low_rc", []),
    ("ff_high_rc", "ff", 1.95, 70, "high", "ff_high_rc", []),
    ("sf_cold", "sf", 1.6, 0, "nominal", "sf_cold", []),
    ("fs_hot", "fs", 1.95, 70, "nominal", "fs_hot", []),
]


def read_config(path):
    """A configuration with its includes, as lists of benches and rows."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    benches, rows = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_benches, more_rows = read_config(include)
        benches += more_benches
        rows += more_rows
    return benches + data.get("bench", []), rows + data.get("spec", [])


def figures_line(output, bench, corner):
    """The figures that signoff sim printed for one run, by name."""
    # Signoff writes the moved settings in its own number format (temp=0.0).
    for line in output.splitlines():
        where, separator, rest = line.partition(": ")
        words = where.split()
        if (separator and words[:2] == [bench, corner]
                and all("=" in word for word in words[2:])):
            figures = {}
            for item in rest.split(", "):
                name, _, value = item.partition("=")
                figures[name.strip()] = value.strip()
            return figures
    return {}


def read_verdicts(folder, rows, bench):
    """Signoff's verdict on each row of one bench in one run, from its spec folder.

    Every row whose figure the bench prints is listed, also one that got no
    value, so a run whose post step failed shows as not measured. Rows over
    mismatch samples are left out, because the crossings run no samples.
    """
    table_path = os.path.join(folder, "spec", "table.md")
    values_path = os.path.join(folder, "spec", "values.csv")
    if not os.path.exists(table_path):
        return []
    by_about = {}
    with open(table_path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                by_about[cells[0]] = {"limit": cells[1], "status": cells[7]}
    values = {}
    if os.path.exists(values_path):
        with open(values_path) as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], record)
    verdicts = []
    for row in rows:
        if not row["figure"].startswith(bench + ".") or "samples" in row:
            continue
        judged = by_about.get(row.get("about", ""), {})
        record = values.get(row["name"], {})
        verdicts.append({
            "row": row["name"],
            "figure": row["figure"].split(".", 1)[1],
            "value": record.get("value", "none"),
            "unit": record.get("unit", row.get("unit", "")),
            "limit": judged.get("limit", "not in table.md"),
            "status": judged.get("status", "not in table.md"),
            "corners": row.get("corners", []),
        })
    return verdicts


def moves_for(side, moves, bench=None):
    """The moved settings that a bench's configuration accepts."""
    # Block decks have no sequencer supply, and signoff refuses a setting that
    # the deck never uses, so they move vdd alone.
    if side == "blocks" or bench in BLOCK_DECKS:
        return [move for move in moves if not move.startswith("vddd=")]
    return moves


def run_one(job, rows, root):
    """One bench at one crossing, in its own folder."""
    crossing, side, config, bench = job
    name, _, _, _, _, corner, moves = crossing
    folder = os.path.join(root, name, f"{side}.{bench}")
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--samples", "0",
               "--out", folder]
    for move in moves_for(side, moves, bench):
        command += ["--at", move]
    start = time.monotonic()
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - start
    with open(os.path.join(root, name, f"{side}.{bench}.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout)
    figures = figures_line(result.stdout, bench, corner)
    tail = [line for line in result.stdout.splitlines() if line.strip()][-3:]
    return {
        "crossing": name, "side": side, "bench": bench, "command": " ".join(command),
        "exit": result.returncode, "seconds": seconds, "figures": figures,
        "verdicts": read_verdicts(folder, rows, bench) if figures else [],
        "tail": tail,
    }


def describe(crossing):
    name, process, supply, temperature, passives, corner, moves = crossing
    how = f"`--corner {corner}" + "".join(f" --at {move}" for move in moves) + "`"
    if moves != moves_for("blocks", moves):
        how += " (block benches without vddd)"
    return name, process, f"{supply:g}", f"{temperature:g}", passives, how


def markdown_cell(text):
    return str(text).replace("|", "/")


def write_page(path, results, crossings, benches, command, date, commit, wall, jobs):
    """The user-guide page, from every run's figures and verdicts."""
    by_key = {(result["crossing"], result["bench"]): result for result in results}
    failed = [result for result in results if not result["figures"]]
    missed = [(result, verdict) for result in results for verdict in result["verdicts"]
              if not verdict["status"].startswith("met")]
    lines = [
        "# Crossings",
        "",
        "The sign-off corners hold supply, temperature, process and passives together (tt; ss_cold at "
        "1.6 V and 0 C with high resistance and capacitance; ff_hot at 1.95 V and 70 C with low). Before "
        "the corners count as closed, every block bench and the channel's short benches also run once at "
        "the crossings of those ranges listed below. The crossings are not part of CI. The channel's "
        "figures are simulated with the core from its extracted layout (capacitance only) and every other "
        "block from its schematic; the block benches' figures are from the schematic.",
        "",
        f"You run them with `{command}`, which calls `tools/crossings.py`. Each run is `signoff sim` on "
        f"`{CHANNEL_CONFIG}` or `{BLOCK_CONFIG}` with one thread, no mismatch samples and its own folder "
        "under `build/crossings/`, where its log, deck and `spec/` tables stay. The verdicts below are "
        "signoff's own, read from each run's `spec/table.md` and `spec/values.csv`. Signoff judges every "
        "row at the crossing it is given, also a row that the specification states at one corner only; "
        "such a row is marked with its own corner.",
        "",
        f"This page was written on {date} from commit {commit}. The {len(results)} runs took "
        f"{wall / 60:.1f} minutes of wall time, {jobs} at once.",
        "",
        "## Crossings",
        "",
        "| Crossing | Process | VDDA and VDDD (V) | Temperature (C) | Resistance and capacitance | Run with |",
        "|---|---|---|---|---|---|",
    ]
    for crossing in crossings:
        lines.append("| " + " | ".join(describe(crossing)) + " |")
    lines += [
        "",
        "In this kit's models, fs holds the slow NMOS and the fast PMOS, and sf the fast NMOS and the slow "
        "PMOS (a diode-connected nfet_01v8 of W = 4 um and L = 2 um at 1 uA and 27 C needs 627 mV at fs, "
        "599 mV at tt and 570 mV at sf). So sf_cold puts the slow PMOS at the low supply and the cold, and "
        "fs_hot the fast PMOS at the high supply and the heat. The block benches have no sequencer supply, "
        "and signoff refuses a setting that a deck never uses, so they move vdd alone.",
        "",
        "## Missed rows and failed runs",
        "",
    ]
    if not missed and not failed:
        lines.append("Every run printed its figures, and every row was met.")
    else:
        lines += ["| Crossing | Bench | Figure | Value | Row | Limit | Verdict |",
                  "|---|---|---|---|---|---|---|"]
        for result in failed:
            reason = markdown_cell(result["tail"][-1] if result["tail"] else "no output")
            lines.append(f"| {result['crossing']} | {result['bench']} | none | | | | "
                         f"failed (exit {result['exit']}): {reason} |")
        for result, verdict in missed:
            lines.append(verdict_line(result, verdict))
    for side, bench in benches:
        lines += ["", f"## {bench}", ""]
        if side == "blocks":
            lines += ["This block bench has no row, so its figures get no verdict.", ""]
        names = []
        for crossing in crossings:
            result = by_key.get((crossing[0], bench))
            for name in (result["figures"] if result else {}):
                if name not in names:
                    names.append(name)
        lines.append("| Figure | " + " | ".join(crossing[0] for crossing in crossings) + " |")
        lines.append("|---" * (len(crossings) + 1) + "|")
        if not names:
            names = ["none"]
        for name in names:
            cells = []
            for crossing in crossings:
                result = by_key.get((crossing[0], bench))
                if result is None:
                    cells.append("not run")
                elif not result["figures"]:
                    cells.append("failed")
                else:
                    cells.append(result["figures"].get(name, "not printed"))
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        verdict_lines = []
        for crossing in crossings:
            result = by_key.get((crossing[0], bench))
            for verdict in result["verdicts"] if result else []:
                verdict_lines.append(verdict_line(result, verdict))
        if verdict_lines:
            lines += ["", "| Crossing | Bench | Figure | Value | Row | Limit | Verdict |",
                      "|---|---|---|---|---|---|---|"] + verdict_lines
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def verdict_line(result, verdict):
    row = verdict["row"]
    if verdict["corners"]:
        row += f" (stated at {', '.join(verdict['corners'])})"
    return (f"| {result['crossing']} | {result['bench']} | {verdict['figure']} | "
            f"{verdict['value']} {verdict['unit']} | {row} | {markdown_cell(verdict['limit'])} | "
            f"{verdict['status']} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="runs at once, at most 4")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--crossing", action="append", help="only these crossings")
    parser.add_argument("--output", default="build/crossings", help="run folders")
    parser.add_argument("--page", help="page to write; doc/crossings.md for a full run, "
                        "build/crossings/partial.md when benches or crossings are chosen")
    parser.add_argument("--command", default="make crossings", help="command named on the page")
    arguments = parser.parse_args()
    jobs = max(1, min(4, arguments.jobs))
    if arguments.page is None:
        chosen = arguments.bench or arguments.crossing
        arguments.page = os.path.join(arguments.output, "partial.md") if chosen else "doc/crossings.md"

    # benches and rows
    block_benches, block_rows = read_config(BLOCK_CONFIG)
    _, channel_rows = read_config(CHANNEL_CONFIG)
    benches = [("channel", bench) for bench in CHANNEL_BENCHES]
    benches += [("blocks", bench["name"]) for bench in block_benches]
    if arguments.bench:
        benches = [item for item in benches if item[1] in arguments.bench]
    crossings = [crossing for crossing in CROSSINGS
                 if not arguments.crossing or crossing[0] in arguments.crossing]
    if not benches or not crossings:
        sys.exit("crossings: no bench or no crossing selected")

    # every bench at every crossing
    # Each run has its own --out folder, so runs of one bench never share a folder.
    configs = {"channel": CHANNEL_CONFIG, "blocks": BLOCK_CONFIG}
    rows = {"channel": channel_rows, "blocks": block_rows}
    queue = [(crossing, side, configs[side], bench) for side, bench in benches for crossing in crossings]
    for crossing in crossings:
        os.makedirs(os.path.join(arguments.output, crossing[0]), exist_ok=True)
    print(f"crossings: {len(queue)} runs, {jobs} at once, folders in {arguments.output}", flush=True)
    start = time.monotonic()
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, job, rows[job[1]], arguments.output) for job in queue]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            results.append(result)
            if result["figures"]:
                missed = sum(not verdict["status"].startswith("met") for verdict in result["verdicts"])
                state = f"{len(result['figures'])} figures, {len(result['verdicts'])} rows, {missed} not met"
            else:
                state = f"FAILED, exit {result['exit']}: " + " / ".join(result["tail"])
            print(f"[{len(results)}/{len(queue)}] {result['bench']} at {result['crossing']}: "
                  f"{state} ({result['seconds']:.0f} s)", flush=True)
    wall = time.monotonic() - start

    # page
    date = subprocess.run(["date", "-u", "+%F"], stdout=subprocess.PIPE, text=True).stdout.strip()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], stdout=subprocess.PIPE,
                            text=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              f":!{arguments.page}"], stdout=subprocess.PIPE, text=True).stdout.strip()
    if changes:
        commit += " with uncommitted changes"
    write_page(arguments.page, results, crossings, benches, arguments.command, date, commit, wall, jobs)
    failed = [result for result in results if not result["figures"]]
    print(f"crossings: {len(results) - len(failed)} of {len(results)} runs printed figures in "
          f"{wall / 60:.1f} min; page in {arguments.page}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
