* Channel with its sequencer in transistors
* The including deck sets clock_cycles, the number of clock pulses before CLK
* stops low.
.include channel.inc
.include sequencer_gates.inc

* clock, 32.768 kHz behind 1 kOhm, with 5 ns edges
vclock clock_source 0 pulse(0 {vddd} 10u 5n 5n {0.5 / 32768 - 5n} {1 / 32768} {clock_cycles})
rclock clock_source clk 1k

xsequencer clk pd ovl fs ready vddd 0 sequencer_gates

* operating point with the sequencer
* The transient operating point of sequencer_clock.inc, for the same reason.
.control
optran 1 1 1 1u 200u 0
.endc
