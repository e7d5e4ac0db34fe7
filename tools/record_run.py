#!/usr/bin/env python3
"""Record a long run's table in doc/."""

import argparse
import os
import subprocess
import sys


def git(*arguments):
    return subprocess.run(["git", *arguments], stdout=subprocess.PIPE, text=True).stdout.strip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--title", required=True)
    parser.add_argument("--about", required=True, help="a paragraph on what was run")
    parser.add_argument("--command", required=True, help="the command named on the page")
    parser.add_argument("--table", required=True, help="signoff's spec/table.md of the run")
    parser.add_argument("--log", required=True, help="what signoff sim printed")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()

    # signoff's table and log, both required
    for path in (arguments.table, arguments.log):
        if not os.path.exists(path):
            sys.exit(f"record_run: {path} is missing")
    with open(arguments.table) as handle:
        table = [line.rstrip("\n") for line in handle if line.startswith("|")]
    if len(table) < 3:
        sys.exit(f"record_run: {arguments.table} holds no rows")
    with open(arguments.log) as handle:
        log = [line.rstrip("\n") for line in handle]
    printed = [line for line in log if line.startswith("row ")]
    problems = [line for line in log
                if any(word in line for word in ("missed", "failed", "not measured", "error"))]

    # page
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no", "--", ".", f":!{arguments.output}"):
        commit += " with uncommitted changes"
    date = subprocess.run(["date", "-u", "+%F"], stdout=subprocess.PIPE, text=True).stdout.strip()
    lines = [f"# {arguments.title}", "", arguments.about, "",
             f"This page was written by `{arguments.command}` on {date} from commit {commit}. "
             "The table is signoff's `spec/table.md` of that run.", ""]
    lines += table + [""]
    if problems:
        lines += ["The run reported these misses and failures:", ""]
        lines += [f"- `{line.strip()}`" for line in problems] + [""]
    else:
        lines += ["The run reported no miss and no failure.", ""]
    lines += ["Rows as the run printed them:", "", "```"] + printed + ["```", ""]
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(lines))
    print(f"record_run: wrote {arguments.output} ({len(table) - 2} rows, {len(problems)} problems)")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
