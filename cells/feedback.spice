* Feedback network
.subckt feedback a b vref gate fs fsb vdda vss

* pseudo-resistor, gates on a gate line of the bias bank
* Four elements: the first two in a well on VREF with the fast-settle PMOS,
* the last two in a well on b. Every junction on a sits at zero bias at DC
* and no well current reaches an input node. On the inverting side every
* junction that conducts towards VREF multiplies the OTA's offset at OUT,
* since OUT drives that leak through the elements. So a carries a single
* diffusion, shared with the switch, the inner diffusions are uncontacted,
* and half of the stack sits in the well on b, where no junction sees more
* than half of OUT's swing.
xm1 a gate n1 vref sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1512 as=0.0882 pd=1.14 ps=0.84 ; minimum width; drain shared with xs1, 0.36 um long, an estimate of the room that the lvtn implant's edge needs between the two gates (the block is not drawn)
xm2 n1 gate n2 vref sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0 as=0.1218 pd=0 ps=1.42 ; same element, uncontacted 0.21 um drain, source contacted at the well's end
xm3 n2 gate n3 b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.0882 pd=1.42 ps=0.84 ; same element in the well on b
xm4 n3 gate b b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0 as=0.1218 pd=0 ps=1.42 ; same element, drain shared with xm3
* The kit has no model of a well's junction to the substrate. Its p+ to
* n-well diode model (pd2nw), with each well's area and perimeter, stands in,
* because a few femtoamperes of well leakage matter on these nodes.
* well of the first two elements and the switch, 4.3 x 1.4 um
xwell1 vss vref sky130_fd_pr__model__parasitic__diode_pd2nw area=6.0 perim=11.4
* well of the last two elements, 3.0 x 1.4 um
xwell2 vss b sky130_fd_pr__model__parasitic__diode_pd2nw area=4.2 perim=8.8

* fast-settle T-switch
* PMOS on the input node, in the first elements' well: its drain is xm1's
xs1 a fsb t vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0 as=0.1218 pd=0 ps=1.42 ; low Vt passes VREF at ss_cold
xs2 t fs b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, leakage goes to VREF
xs3 t fsb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds t at VREF while open

* wire load
cw3 n2 vss 0.5f ; estimated wire load
cw4 t vss 1f ; estimated wire load

.ends feedback
