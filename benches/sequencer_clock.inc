* Sequencer clock and instance
* 32.768 kHz behind 1 kOhm, with 5 ns edges
vclock clock_source 0 pulse(0 {vddd} 10u 5n 5n {0.5 / 32768 - 5n} {1 / 32768})
rclock clock_source clk 1k

xsequencer clk pd ovl fs ready vddd 0 sequencer_cosim

* operating point with the sequencer
* At sf, 1.6 V, 0 C ngspice's Newton iterations do not converge with PD high
* on the extracted core, and its default transient operating point of 10 us
* leaves nodes moving, so the analog and event-driven solutions alternate
* until the run aborts. A transient operating point of 200 us settles them.
.control
optran 1 1 1 1u 200u 0
.endc
