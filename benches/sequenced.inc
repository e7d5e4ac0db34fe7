* Channel with its sequencer
.include channel.inc
.include sequencer_cosim.inc

* clock at 32.768 kHz behind 1 kOhm
vclock clock_source 0 pulse(0 {vddd} 10u 5n 5n {0.5 / 32768 - 5n} {1 / 32768})
rclock clock_source clk 1k

xsequencer clk pd fs ready vddd 0 sequencer_cosim
