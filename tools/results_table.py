#!/usr/bin/env python3
"""Results table with the source of each figure."""

import argparse
import os
import sys
import tomllib

# where each bench's figures come from, by bench name
MODEL = "model"
LOGIC = "RTL and gates, Icarus"
FLOW = "routed layout, OpenROAD"
SCHEMATIC = "schematic"
TRANSISTORS = "extracted core, schematic blocks"
GATES = "extracted core, schematic blocks, sequencer gates"
SOURCES = {"model": MODEL, "logic": LOGIC, "flow": FLOW, "detector": SCHEMATIC,
           "power": GATES, "powerdown": GATES}


class TableError(Exception):
    """A table or configuration that can't be read."""


def read_rows(config):
    """Every [[spec]] row of a configuration and its includes, by its 'about' text."""
    rows = {}
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from error
        if "include" in data:
            pending.append(data["include"])
        for row in data.get("spec", []):
            rows[row["about"]] = row
    if not rows:
        raise TableError(f"{config} holds no rows")
    return rows


def source(row):
    """Where a row's figure comes from."""
    bench = row["figure"].split(".", 1)[0]
    return SOURCES.get(bench, TRANSISTORS)


def with_sources(table_lines, rows):
    """signoff's table with a column that names each figure's source."""
    lines = [line.rstrip("\n") for line in table_lines if line.startswith("|")]
    if len(lines) < 3 or not lines[1].startswith("|---"):
        raise TableError("the table has no header and rows")
    output = [lines[0] + " From |", lines[1] + "---|"]
    for line in lines[2:]:
        about = line.split("|")[1].strip()
        if about not in rows:
            raise TableError(f"no row of the configuration is about '{about}'")
        output.append(line + f" {source(rows[about])} |")
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", required=True, help="signoff's spec/table.md of a run")
    parser.add_argument("--config", default="signoff/channel.toml")
    arguments = parser.parse_args()
    try:
        if not os.path.exists(arguments.table):
            raise TableError(f"{arguments.table} is missing")
        with open(arguments.table, encoding="utf-8") as handle:
            table = handle.readlines()
        print("\n".join(with_sources(table, read_rows(arguments.config))))
    except TableError as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
