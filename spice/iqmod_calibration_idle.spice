* Calibration logic at rest

* A deck in which no calibration runs holds iqmod_calibration at its reset state: the outputs from
* the kit's tie cells, and the three clock gates on DCLK with their enables low, as they load DCLK.
* The flops behind the gates never see a clock there, so they are left out.
.subckt iqmod_calibration dclk rst_n dec_i dec_q trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 alternate0 alternate1 alternate2 alternate3 alternate4 alternate5 alternate6 start active done chop az strobe VDD VSS

* Reset state of the outputs
xlow0 VSS VSS VDD VDD tie_high_0 trim_i0 sky130_fd_sc_hd__conb_1
xlow1 VSS VSS VDD VDD tie_high_1 trim_i1 sky130_fd_sc_hd__conb_1
xlow2 VSS VSS VDD VDD tie_high_2 trim_i2 sky130_fd_sc_hd__conb_1
xlow3 VSS VSS VDD VDD tie_high_3 trim_i3 sky130_fd_sc_hd__conb_1
xlow4 VSS VSS VDD VDD tie_high_4 trim_i4 sky130_fd_sc_hd__conb_1
xlow5 VSS VSS VDD VDD tie_high_5 trim_i5 sky130_fd_sc_hd__conb_1
xlow6 VSS VSS VDD VDD tie_high_6 trim_q0 sky130_fd_sc_hd__conb_1
xlow7 VSS VSS VDD VDD tie_high_7 trim_q1 sky130_fd_sc_hd__conb_1
xlow8 VSS VSS VDD VDD tie_high_8 trim_q2 sky130_fd_sc_hd__conb_1
xlow9 VSS VSS VDD VDD tie_high_9 trim_q3 sky130_fd_sc_hd__conb_1
xlow10 VSS VSS VDD VDD tie_high_10 trim_q4 sky130_fd_sc_hd__conb_1
xlow11 VSS VSS VDD VDD tie_high_11 trim_q5 sky130_fd_sc_hd__conb_1
xlow12 VSS VSS VDD VDD tie_high_12 alternate6 sky130_fd_sc_hd__conb_1
xlow13 VSS VSS VDD VDD tie_high_13 active sky130_fd_sc_hd__conb_1
xlow14 VSS VSS VDD VDD tie_high_14 done sky130_fd_sc_hd__conb_1
xlow15 VSS VSS VDD VDD tie_high_15 chop sky130_fd_sc_hd__conb_1
xlow16 VSS VSS VDD VDD tie_high_16 az sky130_fd_sc_hd__conb_1
xlow17 VSS VSS VDD VDD tie_high_17 strobe sky130_fd_sc_hd__conb_1
xhigh0 VSS VSS VDD VDD alternate0 tie_low_0 sky130_fd_sc_hd__conb_1
xhigh1 VSS VSS VDD VDD alternate1 tie_low_1 sky130_fd_sc_hd__conb_1
xhigh2 VSS VSS VDD VDD alternate2 tie_low_2 sky130_fd_sc_hd__conb_1
xhigh3 VSS VSS VDD VDD alternate3 tie_low_3 sky130_fd_sc_hd__conb_1
xhigh4 VSS VSS VDD VDD alternate4 tie_low_4 sky130_fd_sc_hd__conb_1
xhigh5 VSS VSS VDD VDD alternate5 tie_low_5 sky130_fd_sc_hd__conb_1

* Clock gates, disabled
xenable VSS VSS VDD VDD enable_high gate_enable sky130_fd_sc_hd__conb_1
xgate0 dclk gate_enable VSS VSS VDD VDD gated_clock_0 sky130_fd_sc_hd__dlclkp_1
xgate1 dclk gate_enable VSS VSS VDD VDD gated_clock_1 sky130_fd_sc_hd__dlclkp_1
xgate2 dclk gate_enable VSS VSS VDD VDD gated_clock_2 sky130_fd_sc_hd__dlclkp_1
.ends iqmod_calibration
