* Switch driver
.subckt switch_driver pd_in fs_in pd pdb fs fsb vdda vss

* power-down phases
xpd1p pdb pd_in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS width for balanced edges, L=0.5 cuts leakage
xpd1n pdb pd_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, L=0.5 cuts leakage
xpd2p pd pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same as first stage
xpd2n pd pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as first stage

* fast-settle phases
xfs1p fsb fs_in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same as power-down stage
xfs1n fsb fs_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as power-down stage
xfs2p fs fsb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same as power-down stage
xfs2n fs fsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as power-down stage

.ends switch_driver
