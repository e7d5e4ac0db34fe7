"""Known answers for the sequencer bench's reading of Icarus and Yosys output."""

import pytest

from benches.logic.run import BenchError, add_power_pins, read_count

BENCH_OUTPUT = """case: OVL for RESTORE_CYCLES cycles
failure: OVL for RESTORE_CYCLES cycles, cycle 12, after the edge: FS 1 expected 0, READY 0 expected 0
comparisons = 331217
failures = 3
sequencer_bench.sv:345: $finish called at 5053219583794 (1ps)
"""

NETLIST = """module sequencer(clk, pd, ovl, fs, ready, VPWR, VGND);
  input clk;
  wire clk;
  input VPWR;
  input VGND;
  sky130_fd_sc_hd__clkinv_1 _10_ (
    .A(pd),
    .Y(_00_)
  );
  sky130_fd_sc_hd__dfrtp_1 _11_ (
    .CLK(clk),
    .D(_01_),
    .Q(ready),
    .RESET_B(_00_)
  );
endmodule
"""


# counts

def test_read_count_known_answer():
    assert read_count(BENCH_OUTPUT, "failures") == 3
    assert read_count(BENCH_OUTPUT, "comparisons") == 331217


def test_read_count_keeps_names_apart():
    text = "unknown_outputs = 7\nsamples = 8318\n"
    assert read_count(text, "unknown_outputs") == 7
    assert read_count(text, "samples") == 8318


def test_read_count_zero():
    assert read_count("failures = 0\n", "failures") == 0


def test_read_count_missing_line_fails():
    with pytest.raises(BenchError):
        read_count("case: random, seed 11\ncomparisons = 10\n", "failures")
    with pytest.raises(BenchError):
        read_count("", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1",
                                  "failures = 2.5", "failures = 3 4", "failures = 1e3"])
def test_read_count_garbled_value_fails(line):
    with pytest.raises(BenchError):
        read_count(line + "\n", "failures")


def test_read_count_repeated_line_fails():
    with pytest.raises(BenchError):
        read_count("failures = 0\nfailures = 2\n", "failures")


def test_read_count_ignores_failure_reports():
    text = "failure: random, seed 11, cycle 9: FS 1 expected 0\nfailures = 1\n"
    assert read_count(text, "failures") == 1


# supply pins

def test_add_power_pins_known_answer():
    powered = add_power_pins(NETLIST)
    assert powered.count(".VPWR(VPWR),") == 2
    assert powered.count(".VGND(VGND),") == 2
    assert powered.count(".VPB(VPWR),") == 2
    assert powered.count(".VNB(VGND),") == 2
    inverter = powered.index("sky130_fd_sc_hd__clkinv_1 _10_ (")
    assert powered.index(".VPWR(VPWR),", inverter) < powered.index(".A(pd)", inverter)
    assert ".RESET_B(_00_)" in powered


def test_add_power_pins_needs_supply_ports():
    netlist = NETLIST.replace(", VPWR, VGND", "")
    with pytest.raises(BenchError):
        add_power_pins(netlist)


def test_add_power_pins_needs_cells():
    netlist = NETLIST.split("  sky130_fd_sc_hd__clkinv_1")[0] + "endmodule\n"
    with pytest.raises(BenchError):
        add_power_pins(netlist)


def test_add_power_pins_refuses_unknown_instance_form():
    netlist = NETLIST.replace("sky130_fd_sc_hd__clkinv_1 _10_ (\n    .A(pd),",
                              "sky130_fd_sc_hd__clkinv_1 _10_ (.A(pd),")
    with pytest.raises(BenchError):
        add_power_pins(netlist)


def test_add_power_pins_refuses_powered_netlist():
    with pytest.raises(BenchError):
        add_power_pins(add_power_pins(NETLIST))
