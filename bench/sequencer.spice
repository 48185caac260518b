* ==============================================================================
* sequencer.spice
* Scan sequencer in d_cosim with output buffers
* ==============================================================================

.subckt sequencer VDD VSS CLK RST_N HOLD FRAME SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

* Delays set explicitly because XSPICE bridges default to 1 ns
Ainputs [%vd(HOLD VSS) %vd(RST_N VSS) %vd(CLK VSS)]
+ [hold_digital rst_n_digital clk_digital] sequencer_input
.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* Vectors are MSB first: inputs {HOLD, RST_N, CLK}, outputs {FRAME, SEL[16:0]}
Alogic [hold_digital rst_n_digital clk_digital]
+ [frame_digital sel16_digital sel15_digital sel14_digital sel13_digital sel12_digital
+  sel11_digital sel10_digital sel9_digital sel8_digital sel7_digital sel6_digital
+  sel5_digital sel4_digital sel3_digital sel2_digital sel1_digital sel0_digital]
+ sequencer_logic
.model sequencer_logic d_cosim simulation="$ROOT/build/cosim/scan_sequencer_cosim.so"

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------

Aoutputs
+ [frame_digital sel16_digital sel15_digital sel14_digital sel13_digital sel12_digital
+  sel11_digital sel10_digital sel9_digital sel8_digital sel7_digital sel6_digital
+  sel5_digital sel4_digital sel3_digital sel2_digital sel1_digital sel0_digital]
+ [%vd(frame_bridge VSS) %vd(sel16_bridge VSS) %vd(sel15_bridge VSS)
+  %vd(sel14_bridge VSS) %vd(sel13_bridge VSS) %vd(sel12_bridge VSS)
+  %vd(sel11_bridge VSS) %vd(sel10_bridge VSS) %vd(sel9_bridge VSS)
+  %vd(sel8_bridge VSS) %vd(sel7_bridge VSS) %vd(sel6_bridge VSS)
+  %vd(sel5_bridge VSS) %vd(sel4_bridge VSS) %vd(sel3_bridge VSS)
+  %vd(sel2_bridge VSS) %vd(sel1_bridge VSS) %vd(sel0_bridge VSS)]
+ sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------

Xbuffer_frame  frame_bridge  VSS VSS VDD VDD FRAME  sky130_fd_sc_hd__buf_2
Xbuffer_sel0   sel0_bridge   VSS VSS VDD VDD SEL0   sky130_fd_sc_hd__buf_2
Xbuffer_sel1   sel1_bridge   VSS VSS VDD VDD SEL1   sky130_fd_sc_hd__buf_2
Xbuffer_sel2   sel2_bridge   VSS VSS VDD VDD SEL2   sky130_fd_sc_hd__buf_2
Xbuffer_sel3   sel3_bridge   VSS VSS VDD VDD SEL3   sky130_fd_sc_hd__buf_2
Xbuffer_sel4   sel4_bridge   VSS VSS VDD VDD SEL4   sky130_fd_sc_hd__buf_2
Xbuffer_sel5   sel5_bridge   VSS VSS VDD VDD SEL5   sky130_fd_sc_hd__buf_2
Xbuffer_sel6   sel6_bridge   VSS VSS VDD VDD SEL6   sky130_fd_sc_hd__buf_2
Xbuffer_sel7   sel7_bridge   VSS VSS VDD VDD SEL7   sky130_fd_sc_hd__buf_2
Xbuffer_sel8   sel8_bridge   VSS VSS VDD VDD SEL8   sky130_fd_sc_hd__buf_2
Xbuffer_sel9   sel9_bridge   VSS VSS VDD VDD SEL9   sky130_fd_sc_hd__buf_2
Xbuffer_sel10  sel10_bridge  VSS VSS VDD VDD SEL10  sky130_fd_sc_hd__buf_2
Xbuffer_sel11  sel11_bridge  VSS VSS VDD VDD SEL11  sky130_fd_sc_hd__buf_2
Xbuffer_sel12  sel12_bridge  VSS VSS VDD VDD SEL12  sky130_fd_sc_hd__buf_2
Xbuffer_sel13  sel13_bridge  VSS VSS VDD VDD SEL13  sky130_fd_sc_hd__buf_2
Xbuffer_sel14  sel14_bridge  VSS VSS VDD VDD SEL14  sky130_fd_sc_hd__buf_2
Xbuffer_sel15  sel15_bridge  VSS VSS VDD VDD SEL15  sky130_fd_sc_hd__buf_2
Xbuffer_sel16  sel16_bridge  VSS VSS VDD VDD SEL16  sky130_fd_sc_hd__buf_2

.ends sequencer
