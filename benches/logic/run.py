"""Sequencer bench and reset test."""

import os
import re
import subprocess
import sys

RTL = "rtl/sequencer.sv"
BENCH = "benches/logic/sequencer_bench.sv"
RESET = "benches/logic/sequencer_reset.sv"
BUILD = os.path.join("build", "logic")
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
# Low-power and probe cells are left to the flow's own choice
DONT_USE = ["sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe_*"]
# The cells' functional models with supply pins, so that a cell's state and
# output are unknown until VPWR is 1
CELL_DEFINES = ["-DFUNCTIONAL", "-DUSE_POWER_PINS", "-DUNIT_DELAY=#1", "-DPOWER_PINS"]
TOOL_SECONDS = 300
SHOWN_LINES = 20


class BenchError(Exception):
    """A tool failed or printed something that is not a result."""


def read_count(text, name):
    """The one count that the output prints as 'name = N'."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=(.*)$")
    values = [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise BenchError(f"the output has no line '{name} = N'")
    if len(values) > 1:
        raise BenchError(f"the output has {len(values)} lines '{name} = N'")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def add_power_pins(netlist):
    """Ties each cell's VPWR and VPB to the module's VPWR, VGND and VNB to its VGND."""
    header = re.search(r"^module\s+\w+\s*\(([^)]*)\)", netlist, re.M)
    if header is None:
        raise BenchError("the netlist has no module header")
    ports = {port.strip() for port in header.group(1).split(",")}
    if not {"VPWR", "VGND"} <= ports:
        raise BenchError("the netlist's module has no VPWR and VGND ports")
    if ".VPWR(" in netlist:
        raise BenchError("the netlist already connects supply pins")
    instance = re.compile(r"^(\s*sky130_fd_sc_hd__\w+\s+\S+\s*\()\s*$", re.M)
    connected, count = instance.subn(
        r"\1\n    .VPWR(VPWR),\n    .VGND(VGND),\n    .VPB(VPWR),\n    .VNB(VGND),", netlist)
    cells = len(re.findall(r"^\s*sky130_fd_sc_hd__\w+", netlist, re.M))
    if count == 0 or count != cells:
        raise BenchError(f"{count} of the netlist's {cells} cells took supply pins")
    return connected


def run_tool(command, log_name, folder=BUILD):
    """Runs a tool, keeps its output in a log, and fails on a non-zero exit."""
    log_path = os.path.join(folder, log_name)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_SECONDS)
    except FileNotFoundError as error:
        raise BenchError(f"missing tool: {command[0]}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran past {TOOL_SECONDS} s (log {log_path})") from error
    with open(log_path, "w", encoding="utf-8") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-SHOWN_LINES:]
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log_path}):\n"
                         + "\n".join(tail))
    return result.stdout


def simulate(name, sources, options):
    """Builds one bench with Icarus and returns what it printed."""
    program = os.path.join(BUILD, f"{name}.vvp")
    run_tool(["iverilog", "-g2012", *options, "-o", program, *sources], f"{name}.build.log")
    output = run_tool(["vvp", "-n", program], f"{name}.log")
    for line in output.splitlines():
        if line.startswith(("failure:", "unknown:")):
            print(f"{name}: {line}")
    return output


def synthesise(cells, folder=BUILD):
    """The sequencer on sky130_fd_sc_hd through Yosys, a netlist with VPWR and VGND ports."""
    liberty = os.path.join(cells, LIBERTY)
    netlist = os.path.join(folder, "sequencer_gates.v")
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    script = "; ".join([
        f"read_verilog -sv {RTL}",
        "synth -top sequencer -flatten",
        f"dfflibmap {dont_use} -liberty {liberty}",
        f"abc {dont_use} -liberty {liberty}",
        "opt_clean -purge",
        "add -input VPWR 1",
        "add -input VGND 1",
        f"write_verilog -noattr -noexpr {netlist}",
    ])
    # a netlist left by an earlier run must not pass for this one's
    if os.path.exists(netlist):
        os.remove(netlist)
    run_tool(["yosys", "-q", "-p", script], "synthesis.log", folder)
    with open(netlist, encoding="utf-8") as handle:
        return handle.read()


def powered_gates(cells):
    """The synthesised sequencer with each cell's supply pins, for Icarus."""
    powered = os.path.join(BUILD, "sequencer_gates_powered.v")
    with open(powered, "w", encoding="utf-8") as handle:
        handle.write(add_power_pins(synthesise(cells)))
    return powered


def run_both(label, name, design, models, options):
    """The bench and the reset test on one view; their failures and unknown outputs."""
    print(f"logic: {label} bench", flush=True)
    output = simulate(f"{name}_bench", [BENCH, design, *models], options)
    failures = read_count(output, "failures")
    comparisons = read_count(output, "comparisons")
    print(f"logic: {label} bench, {failures} failures in {comparisons} comparisons", flush=True)

    print(f"logic: {label} reset test", flush=True)
    output = simulate(f"{name}_reset", [RESET, design, *models], options)
    unknown = read_count(output, "unknown_outputs")
    samples = read_count(output, "samples")
    print(f"logic: {label} reset test, {unknown} unknown outputs in {samples} samples", flush=True)

    if comparisons == 0 or samples == 0:
        raise BenchError(f"the {label} bench or reset test compared or sampled nothing")
    return failures, unknown


def main():
    os.makedirs(BUILD, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    cells = os.path.join(pdk, CELL_LIBRARY)
    models = [os.path.join(cells, "verilog", "primitives.v"),
              os.path.join(cells, "verilog", "sky130_fd_sc_hd.v")]

    # RTL, then gates
    rtl = run_both("RTL", "rtl", RTL, [], ["-Wall"])
    print("logic: synthesis onto sky130_fd_sc_hd", flush=True)
    gates = run_both("gate-level", "gate", powered_gates(cells), models, CELL_DEFINES)

    print(f"failures = {rtl[0] + gates[0]}")
    print(f"unknown_outputs = {rtl[1] + gates[1]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
