* Feedback network
.subckt feedback a b vref fs fsb vdda vss

* pseudo-resistor, first pair
* regular-Vt PMOS, L=1 keeps the channel below the junction conductance at ff_hot
xm1 a n1 n1 n1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; only pseudo-resistor diffusion on a, zero bias to its well
xm2 n2 n1 n1 n1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror of xm1
* well of the first pair, 3.3 x 1.4 um
xwell1 vss n1 sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.4

* pseudo-resistor, second pair
* The second pair's well sits on b, so its substrate leakage comes from the
* driven side. With both wells on inner nodes the operating point does not
* converge at ss_cold, where every element conducts below 1e-16 S.
xm3 n2 n3 n3 b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same element as xm1
xm4 b n3 n3 b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same element as xm1
* well of the second pair, 3.3 x 1.4 um
xwell2 vss b sky130_fd_pr__model__parasitic__diode_pd2nw area=4.6 perim=9.4

* fast-settle T-switch
* PMOS on the input node: its one diffusion sits at zero bias to the well on t
xs1 a fsb t t sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; low Vt passes VREF at ss_cold
xs2 t fs b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, leakage goes to VREF
xs3 t fsb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds t at VREF while open
* well of the input switch, 1.3 x 1.4 um
xwell3 vss t sky130_fd_pr__model__parasitic__diode_pd2nw area=1.8 perim=5.4

* wire load
cw1 n1 vss 0.5f ; estimated wire load
cw2 n2 vss 0.5f ; estimated wire load
cw3 n3 vss 0.5f ; estimated wire load
cw4 t vss 1f ; estimated wire load

.ends feedback
