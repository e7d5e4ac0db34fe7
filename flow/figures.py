"""Sequencer flow figures."""

import math
import sys

# read once from the layout, so both sessions must agree
LAYOUT_COUNTS = ("routing_drc", "antenna_nets")
# judged at each library corner
CORNER_COUNTS = ("max_slew", "max_capacitance", "max_fanout", "setup_endpoints", "hold_endpoints")
SLACKS = ("setup_slack", "hold_slack")
NAMES = ("corner", "libraries", "constraints_clean") + LAYOUT_COUNTS + CORNER_COUNTS + SLACKS

# OpenSTA's worst slack with no constrained path
NO_PATH = 1e29


class FigureError(Exception):
    pass


def _count(name, text):
    try:
        value = int(text)
    except ValueError:
        raise FigureError(f"{name} is not a count: {text!r}") from None
    if value < 0:
        raise FigureError(f"{name} is negative: {value}")
    return value


def _slack(name, text):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH:
        raise FigureError(f"{name} has no constrained path: {text}")
    return value


def read_session(text, corner):
    """The figures of one session's log, which must be at the given corner.

    A session (flow/read.tcl) loads one library and prints lines
    "figure NAME VALUE"; the tools' other lines are passed over.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        parts = line.split()
        if parts[:1] != ["figure"]:
            continue
        if len(parts) != 3:
            raise FigureError(f"line {number} is garbled: {line!r}")
        name, value = parts[1], parts[2]
        if name not in NAMES:
            raise FigureError(f"line {number} names an unknown figure: {line!r}")
        if name in values:
            raise FigureError(f"{name} is printed twice")
        values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise FigureError(f"the {corner} session lacks {', '.join(missing)}")
    if values["corner"] != corner:
        raise FigureError(f"the {corner} session was read at the {values['corner']} corner")

    figures = {"corner": corner}
    for name in ("libraries", "constraints_clean") + LAYOUT_COUNTS + CORNER_COUNTS:
        figures[name] = _count(name, values[name])
    for name in SLACKS:
        figures[name] = _slack(name, values[name])
    if figures["libraries"] != 1:
        raise FigureError(f"the {corner} session loaded {figures['libraries']} libraries, not one")
    if figures["constraints_clean"] != 1:
        raise FigureError(f"check_setup found unconstrained or unclocked paths at the {corner} corner")
    return figures


def flow_figures(slow, fast):
    """Violations, setup slack at the slow corner and hold slack at the fast one."""
    for name in LAYOUT_COUNTS:
        if slow[name] != fast[name]:
            raise FigureError(f"{name} differs between sessions: {slow[name]} and {fast[name]}")
    violations = sum(slow[name] for name in LAYOUT_COUNTS)
    violations += sum(session[name] for session in (slow, fast) for name in CORNER_COUNTS)
    return violations, slow["setup_slack"], fast["hold_slack"]


def _read(path, corner):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return read_session(handle.read(), corner)
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 2:
        print("usage: python3 flow/figures.py SLOW_LOG FAST_LOG", file=sys.stderr)
        return 2
    try:
        slow = _read(arguments[0], "slow")
        fast = _read(arguments[1], "fast")
        violations, setup, hold = flow_figures(slow, fast)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    # what the count holds
    for name in LAYOUT_COUNTS:
        print(f"flow: {name.replace('_', ' ')}: {slow[name]}")
    for session in (slow, fast):
        for name in CORNER_COUNTS:
            print(f"flow: {name.replace('_', ' ')} at the {session['corner']} corner: {session[name]}")
    print(f"flow: setup slack at the fast corner: {fast['setup_slack']:.4f} ns")
    print(f"flow: hold slack at the slow corner: {slow['hold_slack']:.4f} ns")

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
