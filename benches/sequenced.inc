* Channel with its sequencer
.include channel.inc
.include sequencer_cosim.inc
.include sequencer_clock.inc

* sequencer as shipped, RESTORE_CYCLES = 4096
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
