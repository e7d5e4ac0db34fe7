"""Known answers for the sequencer flow figures."""

import pytest

from flow.figures import FigureError, flow_figures, main, read_session

# tool lines that the reader must pass over
CHATTER = """OpenROAD 26Q2
[INFO ORD-0030] Using 2 thread(s).
[INFO ANT-0002] Found 0 net violations.
             2.6860   slack (MET)
worst slack max 9.9999
"""


def session(which, **changes):
    """A read session's log; counts are powers of two so that any count
    dropped, doubled or taken from the wrong corner changes the total."""
    scale = 1 if which == "slow" else 32
    values = {
        "corner": which,
        "libraries": "1",
        "constraints_clean": "1",
        "routing_drc": "1024",
        "antenna_nets": "2048",
        "max_slew": str(1 * scale),
        "max_capacitance": str(2 * scale),
        "max_fanout": str(4 * scale),
        "setup_endpoints": str(8 * scale),
        "hold_endpoints": str(16 * scale),
        "setup_slack": "2.6860" if which == "slow" else "4.9156",
        "hold_slack": "0.6516" if which == "slow" else "0.1609",
    }
    values.update(changes)
    lines = [f"figure {name} {value}" for name, value in values.items() if value is not None]
    return CHATTER + "\n".join(lines) + "\n"


def figures(slow_text, fast_text):
    return flow_figures(read_session(slow_text, "slow"), read_session(fast_text, "fast"))


# known answers

def test_every_count_once():
    print("flow figures: layout counts once, electrical and endpoint counts at both corners")
    violations, setup, hold = figures(session("slow"), session("fast"))
    assert violations == 1024 + 2048 + (1 + 2 + 4 + 8 + 16) * (1 + 32)
    assert setup == pytest.approx(2.6860, abs=1e-9)
    assert hold == pytest.approx(0.1609, abs=1e-9)


ZERO = {name: "0" for name in ("routing_drc", "antenna_nets", "max_slew", "max_capacitance",
                                "max_fanout", "setup_endpoints", "hold_endpoints")}


def test_clean_design():
    print("flow figures: a clean routed design counts no violation")
    violations, _, _ = figures(session("slow", **ZERO), session("fast", **ZERO))
    assert violations == 0


def test_setup_from_slow_and_hold_from_fast():
    print("flow figures: each slack from its own corner, in either magnitude order")
    _, setup, hold = figures(session("slow", setup_slack="7.5", hold_slack="0.02"),
                             session("fast", setup_slack="9.5", hold_slack="0.3"))
    assert (setup, hold) == (7.5, 0.3)
    _, setup, hold = figures(session("slow", setup_slack="9.5", hold_slack="0.3"),
                             session("fast", setup_slack="7.5", hold_slack="0.02"))
    assert (setup, hold) == (9.5, 0.02)


def test_negative_slack_keeps_its_sign():
    print("flow figures: a violated path reads negative")
    _, setup, hold = figures(session("slow", setup_slack="-0.1234"),
                             session("fast", hold_slack="-0.0456"))
    assert setup == pytest.approx(-0.1234, abs=1e-9)
    assert hold == pytest.approx(-0.0456, abs=1e-9)


def test_printed_figures(tmp_path, capsys):
    print("flow figures: the command prints the three figures")
    slow, fast = tmp_path / "slow.log", tmp_path / "fast.log"
    slow.write_text(session("slow", **{**ZERO, "max_slew": "3"}))
    fast.write_text(session("fast", **{**ZERO, "max_slew": "3"}))
    assert main([str(slow), str(fast)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 6" in lines
    assert "setup_slack_ns = 2.6860" in lines
    assert "hold_slack_ns = 0.1609" in lines


# refused input

def test_sessions_swapped():
    print("flow figures: the fast session given as the slow one fails")
    with pytest.raises(FigureError, match="fast corner"):
        figures(session("fast"), session("slow"))


@pytest.mark.parametrize("name", ["routing_drc", "max_slew", "setup_slack", "hold_slack", "corner"])
def test_missing_figure(name):
    print(f"flow figures: a session without {name} fails")
    with pytest.raises(FigureError, match=name):
        figures(session("slow", **{name: None}), session("fast"))


@pytest.mark.parametrize("changes", [
    {"max_slew": "three"},
    {"max_slew": "-1"},
    {"max_slew": "1.5"},
    {"setup_slack": "INF"},
    {"setup_slack": "nan"},
    {"hold_slack": "1000000015047466219876688855040.0000"},
    {"routing_drc": "0 nets"},
])
def test_garbled_value(changes):
    print(f"flow figures: {changes} fails")
    with pytest.raises(FigureError):
        figures(session("slow", **changes), session("fast"))


def test_garbled_lines():
    print("flow figures: a repeated or unknown figure fails")
    with pytest.raises(FigureError, match="twice"):
        figures(session("slow") + "figure max_slew 0\n", session("fast"))
    with pytest.raises(FigureError, match="unknown"):
        figures(session("slow") + "figure max_transition 0\n", session("fast"))
    with pytest.raises(FigureError):
        figures(session("slow") + "figure\n", session("fast"))


def test_two_libraries_or_unconstrained():
    print("flow figures: two libraries in one session, or a failed check_setup, fail")
    with pytest.raises(FigureError, match="libraries"):
        figures(session("slow", libraries="2"), session("fast"))
    with pytest.raises(FigureError, match="check_setup"):
        figures(session("slow"), session("fast", constraints_clean="0"))


def test_layout_counts_disagree():
    print("flow figures: the two sessions must read the same layout")
    with pytest.raises(FigureError, match="routing_drc"):
        figures(session("slow", routing_drc="0"), session("fast", routing_drc="1"))


def test_empty_or_missing_log(tmp_path, capsys):
    print("flow figures: an empty or absent log fails the command")
    empty = tmp_path / "empty.log"
    empty.write_text("")
    fast = tmp_path / "fast.log"
    fast.write_text(session("fast"))
    assert main([str(empty), str(fast)]) == 1
    assert main([str(tmp_path / "absent.log"), str(fast)]) == 1
    assert "flow figures:" in capsys.readouterr().err
