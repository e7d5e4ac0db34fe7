* Sequencer in transistors
* The sequencer's sky130_fd_sc_hd gates from cells/sequencer.spice, behind the
* same kit buffers on CLK, PD and OVL and on FS and READY as in
* sequencer_cosim.inc, so that VDDD carries the logic's own current.
.include ../cells/sequencer.spice

.subckt sequencer_gates clk pd ovl fs ready vddd vss

* input buffers
xclk_buffer clk vss vss vddd vddd clk_buffered sky130_fd_sc_hd__buf_2
xpd_buffer pd vss vss vddd vddd pd_buffered sky130_fd_sc_hd__buf_2
xovl_buffer ovl vss vss vddd vddd ovl_buffered sky130_fd_sc_hd__buf_2

* logic
xlogic clk_buffered pd_buffered ovl_buffered fs_drive ready_drive vddd vss sequencer

* output buffers
xfs_buffer fs_drive vss vss vddd vddd fs sky130_fd_sc_hd__buf_2
xready_buffer ready_drive vss vss vddd vddd ready sky130_fd_sc_hd__buf_2
.ends
