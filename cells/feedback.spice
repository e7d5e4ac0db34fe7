* Feedback network
.subckt feedback a b vref gate fs fsb vdda vss

* pseudo-resistor, gates on a gate line of the bias bank
* The first three elements share one well on VREF and one diffusion strip, so
* every junction on a and on the inner nodes sits at zero bias at DC and no
* well current reaches an input node. The last element has its own well on b:
* on the inverting side b is OUT, whose swing would forward-bias a junction
* into the VREF well.
xm1 a gate n1 vref sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, the only element diffusion on a
xm2 n1 gate n2 vref sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0 as=0.1218 pd=0 ps=1.42 ; same element, drain shared with xm1
xm3 n2 gate n3 vref sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0 as=0.1218 pd=0 ps=1.42 ; same element, drain shared with xm2
xm4 n3 gate b b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same element in its own well
* The kit has no model of a well's junction to the substrate. Its p+ to
* n-well diode model (pd2nw), with each well's area and perimeter, stands in,
* because a few femtoamperes of well leakage matter on these nodes.
* well of the first three elements, 4.3 x 1.4 um
xwell1 vss vref sky130_fd_pr__model__parasitic__diode_pd2nw area=6.0 perim=11.4
* well of the last element, 2.3 x 1.4 um
xwell2 vss b sky130_fd_pr__model__parasitic__diode_pd2nw area=3.2 perim=7.4

* fast-settle T-switch
* PMOS on the input node: its one diffusion sits at zero bias to the well on t
xs1 a fsb t t sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; low Vt passes VREF at ss_cold
xs2 t fs b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, leakage goes to VREF
xs3 t fsb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds t at VREF while open
* well of the input switch, 1.3 x 1.4 um
xwell3 vss t sky130_fd_pr__model__parasitic__diode_pd2nw area=1.8 perim=5.4

* wire load
cw3 n3 vss 0.5f ; estimated wire load
cw4 t vss 1f ; estimated wire load

.ends feedback
