* Sequencer clock and instance
* 32.768 kHz behind 1 kOhm, with 5 ns edges
vclock clock_source 0 pulse(0 {vddd} 10u 5n 5n {0.5 / 32768 - 5n} {1 / 32768})
rclock clock_source clk 1k

xsequencer clk pd ovl fs ready vddd 0 sequencer_cosim
