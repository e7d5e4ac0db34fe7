* Sequencer in cosimulation
* rtl/sequencer.sv runs in Icarus through d_cosim. The kit's hd buffers in
* transistors sit on CLK, PD and OVL and on FS and READY, so every edge that
* the analog blocks see comes from a real driver. The bridges switch at half
* of VDDD and add no delay of their own. The including deck defines the model
* sequencer_logic, which names the build of the sequencer that it runs.
.subckt sequencer_cosim clk pd ovl fs ready vddd vss

* input buffers
xclk_buffer clk vss vss vddd vddd clk_buffered sky130_fd_sc_hd__buf_2
xpd_buffer pd vss vss vddd vddd pd_buffered sky130_fd_sc_hd__buf_2
xovl_buffer ovl vss vss vddd vddd ovl_buffered sky130_fd_sc_hd__buf_2

* logic
aread [clk_buffered pd_buffered ovl_buffered] [clk_logic pd_logic ovl_logic] sequencer_read
alogic [clk_logic pd_logic ovl_logic] [fs_logic ready_logic] sequencer_logic
adrive [fs_logic ready_logic] [fs_drive ready_drive] sequencer_drive

* output buffers
xfs_buffer fs_drive vss vss vddd vddd fs sky130_fd_sc_hd__buf_2
xready_buffer ready_drive vss vss vddd vddd ready sky130_fd_sc_hd__buf_2

.model sequencer_read adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-12 fall_delay=1e-12)
.model sequencer_drive dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
.ends
