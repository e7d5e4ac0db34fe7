#!/usr/bin/env bash
# Sequencer through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow

fail() {
    echo "flow: $*" >&2
    exit 1
}

# tools and kit
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME holds no OpenROAD-flow-scripts Makefile"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT holds no sky130A"

orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# one flow variable
flow_variable() {
    local value
    value=$(cd "$work" && "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p")
    [ -n "$value" ] || fail "the flow does not set $1"
    echo "$value"
}

# fresh work folder
rm -rf "$work"
mkdir -p "$work/runtime"
chmod 700 "$work/runtime"
# Qt, for the final report's screenshots, and Yosys, for its command history,
# write under these folders, so they stay in the work folder too.
export XDG_RUNTIME_DIR=$work/runtime XDG_STATE_HOME=$work/state

# flow stages
start=$SECONDS
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! (cd "$work" && "${orfs[@]}" "$stage") >>"$work/flow.log" 2>&1; then
        tail -n 30 "$work/flow.log" >&2
        fail "$stage failed; the whole log is $work/flow.log"
    fi
done
echo "flow: routed in $((SECONDS - start)) s"

# routed design at each library corner
results=$(flow_variable RESULTS_DIR)
for corner in slow fast; do
    echo "flow: reading the routed design at the $corner library corner"
    liberty=$(flow_variable "${corner^^}_LIB_FILES")
    if ! FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RESULTS=$results \
        FLOW_SDC=$root/flow/constraint.sdc \
        openroad -no_init -threads 2 -exit flow/read.tcl >"$work/read_$corner.log" 2>&1; then
        tail -n 30 "$work/read_$corner.log" >&2
        fail "reading at the $corner corner failed; the whole log is $work/read_$corner.log"
    fi
done

# figures
python3 flow/figures.py "$work/read_slow.log" "$work/read_fast.log"
