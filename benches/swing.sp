Channel linear output swing
* The whole channel without its sequencer, in 48 segments of 110 ms. Each
* segment closes fast-settle for its first millisecond with a differential
* input present, which the input capacitors store when FS falls; the input
* then returns to zero and moves OUT to VREF - 100 times it. The 24 levels
* run from 0.1 V to VDDA - 0.08 V, each in two segments in turn. The
* pseudo-resistors pull OUT back toward VREF by up to volts a second, so
* from 1 ms after each release a servo adds a slow input that holds OUT at
* VREF - 100 times the stored input. A 0.6 mVpp, 10 Hz tone starts at zero
* as FS falls, with opposite signs in a level's two segments. The post step
* takes the difference of the two segments over one period from 6 ms after
* each release, which keeps the tone's response and drops OUT's drift and
* the servo's slow input, fits it at the input pins and at OUT, and compares
* their ratio with the level at VREF.
.include channel.inc

* 0.6 mVpp, 10 Hz differential tone, restarted in each segment
vsign tone_sign 0 pulse(1 -1 110.5m 1u 1u {110m - 1u} 220m)
btone tone 0 v = 0.3m * v(tone_sign) * sin(2 * pi * 10 * (time - 110m * floor(time / 110m) - 1m))

* stored levels: OUT at VREF, 0.55 to 0.1 V, 0.65 to 1.4 V, VDDA - 0.35 to VDDA - 0.08 V
vlevel level 0 pwl(0 0
+ 220.1m 0 220.101m 0.0005 221.5m 0.0005 221.501m 0 330.1m 0 330.101m 0.0005 331.5m 0.0005 331.501m 0
+ 440.1m 0 440.101m 0.001 441.5m 0.001 441.501m 0 550.1m 0 550.101m 0.001 551.5m 0.001 551.501m 0
+ 660.1m 0 660.101m 0.0015 661.5m 0.0015 661.501m 0 770.1m 0 770.101m 0.0015 771.5m 0.0015 771.501m 0
+ 880.1m 0 880.101m 0.002 881.5m 0.002 881.501m 0 990.1m 0 990.101m 0.002 991.5m 0.002 991.501m 0
+ 1100.1m 0 1100.101m 0.0025 1101.5m 0.0025 1101.501m 0 1210.1m 0 1210.101m 0.0025 1211.5m 0.0025 1211.501m 0
+ 1320.1m 0 1320.101m 0.003 1321.5m 0.003 1321.501m 0 1430.1m 0 1430.101m 0.003 1431.5m 0.003 1431.501m 0
+ 1540.1m 0 1540.101m 0.0035 1541.5m 0.0035 1541.501m 0 1650.1m 0 1650.101m 0.0035 1651.5m 0.0035 1651.501m 0
+ 1760.1m 0 1760.101m 0.004 1761.5m 0.004 1761.501m 0 1870.1m 0 1870.101m 0.004 1871.5m 0.004 1871.501m 0
+ 1980.1m 0 1980.101m 0.0045 1981.5m 0.0045 1981.501m 0 2090.1m 0 2090.101m 0.0045 2091.5m 0.0045 2091.501m 0
+ 2200.1m 0 2200.101m 0.005 2201.5m 0.005 2201.501m 0 2310.1m 0 2310.101m 0.005 2311.5m 0.005 2311.501m 0
+ 2420.1m 0 2420.101m -0.0005 2421.5m -0.0005 2421.501m 0 2530.1m 0 2530.101m -0.0005 2531.5m -0.0005 2531.501m 0
+ 2640.1m 0 2640.101m -0.001 2641.5m -0.001 2641.501m 0 2750.1m 0 2750.101m -0.001 2751.5m -0.001 2751.501m 0
+ 2860.1m 0 2860.101m -0.002 2861.5m -0.002 2861.501m 0 2970.1m 0 2970.101m -0.002 2971.5m -0.002 2971.501m 0
+ 3080.1m 0 3080.101m -0.003 3081.5m -0.003 3081.501m 0 3190.1m 0 3190.101m -0.003 3191.5m -0.003 3191.501m 0
+ 3300.1m 0 3300.101m -0.004 3301.5m -0.004 3301.501m 0 3410.1m 0 3410.101m -0.004 3411.5m -0.004 3411.501m 0
+ 3520.1m 0 3520.101m -0.005 3521.5m -0.005 3521.501m 0 3630.1m 0 3630.101m -0.005 3631.5m -0.005 3631.501m 0
+ 3740.1m 0 3740.101m -0.006 3741.5m -0.006 3741.501m 0 3850.1m 0 3850.101m -0.006 3851.5m -0.006 3851.501m 0
+ 3960.1m 0 3960.101m -0.007 3961.5m -0.007 3961.501m 0 4070.1m 0 4070.101m -0.007 4071.5m -0.007 4071.501m 0
+ 4180.1m 0 4180.101m -0.008 4181.5m -0.008 4181.501m 0 4290.1m 0 4290.101m -0.008 4291.5m -0.008 4291.501m 0
+ 4400.1m 0 4400.101m {(0.6-vdd+0.35)/100} 4401.5m {(0.6-vdd+0.35)/100} 4401.501m 0 4510.1m 0 4510.101m {(0.6-vdd+0.35)/100} 4511.5m {(0.6-vdd+0.35)/100} 4511.501m 0
+ 4620.1m 0 4620.101m {(0.6-vdd+0.25)/100} 4621.5m {(0.6-vdd+0.25)/100} 4621.501m 0 4730.1m 0 4730.101m {(0.6-vdd+0.25)/100} 4731.5m {(0.6-vdd+0.25)/100} 4731.501m 0
+ 4840.1m 0 4840.101m {(0.6-vdd+0.15)/100} 4841.5m {(0.6-vdd+0.15)/100} 4841.501m 0 4950.1m 0 4950.101m {(0.6-vdd+0.15)/100} 4951.5m {(0.6-vdd+0.15)/100} 4951.501m 0
+ 5060.1m 0 5060.101m {(0.6-vdd+0.08)/100} 5061.5m {(0.6-vdd+0.08)/100} 5061.501m 0 5170.1m 0 5170.101m {(0.6-vdd+0.08)/100} 5171.5m {(0.6-vdd+0.08)/100} 5171.501m 0)

* servo on from 1 ms after each release to the next segment
vservo servo_on 0 pulse(0 1 2m 1u 1u {107m - 2u} 110m)

* the servo's target, VREF - 100 times the level, taken while it is applied
vtrack track_on 0 pulse(0 1 0.2m 1u 1u {1.2m - 2u} 110m)
btrack 0 target i = v(track_on) * 1e5 * (0.6 - 100 * v(level) - v(target))
ctrack target 0 1
rtrack target 0 1t

* servo error: OUT less 100 times the tone, so that the servo leaves the
* tone alone where the gain is midband
berror error 0 v = v(target) - v(out) + 100 * v(tone)

* servo with two integrators, so that it holds a drifting OUT without
* a steady error: 30 Hz loop, zero at 5 Hz, cleared while off
bservo 0 correction i = v(servo_on) * (2 * pi * 30 / 100 * v(error) + v(servo_rate)) - (1 - v(servo_on)) * 1e5 * v(correction)
cservo correction 0 1
brate 0 servo_rate i = v(servo_on) * 2 * pi * 30 * 2 * pi * 5 / 100 * v(error) - (1 - v(servo_on)) * 1e5 * v(servo_rate)
crate servo_rate 0 1

* electrodes: level, tone and servo, within 50 mV
binp inp_source 0 v = 0.6 + 0.5 * (v(level) + v(tone) + 50m * tanh(v(correction) / 50m))
binn inn_source 0 v = 0.6 - 0.5 * (v(level) + v(tone) + 50m * tanh(v(correction) / 50m))

* fast-settle closed for the first millisecond of each segment
vfs fs_source 0 pulse({vddd} 0 1m 1u 1u {110m - 1m - 2u} 110m)
rfs fs_source fs 1k

* powered up
vpd pd_source 0 0

.control
set wr_singlescale
set wr_vecnames
save out fs inp_source inn_source vref vdda
tran 200u 5280m 0 200u
let input = v(inp_source) - v(inn_source)
wrdata swing.dat out fs input vref vdda
.endc
.end
