* Calibration logic at rest

* A deck in which no calibration runs holds iqmod_calibration at its reset state: the outputs tied
* to the rails, and the three clock gates on DCLK with their enables low, as they load DCLK.
* The flops behind the gates never see a clock there, so they are left out.
* Each tie is a plain 5 Ohm resistor, the nominal value of the kit's conb_1. The kit's conb_1 netlist
* draws it as a 0.48 x 0.045 um res_generic_po, whose mismatch (12% / sqrt(W L)) makes it negative in
* about one draw in nine; a negative tie stopped ssb runs with a time step too small (design notes).
.subckt iqmod_calibration dclk rst_n dec_i dec_q trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 alternate0 alternate1 alternate2 alternate3 alternate4 alternate5 alternate6 start active done chop az strobe VDD VSS

* Reset state of the outputs
rlow0 trim_i0 VSS 5
rlow1 trim_i1 VSS 5
rlow2 trim_i2 VSS 5
rlow3 trim_i3 VSS 5
rlow4 trim_i4 VSS 5
rlow5 trim_i5 VSS 5
rlow6 trim_q0 VSS 5
rlow7 trim_q1 VSS 5
rlow8 trim_q2 VSS 5
rlow9 trim_q3 VSS 5
rlow10 trim_q4 VSS 5
rlow11 trim_q5 VSS 5
rlow12 alternate6 VSS 5
rlow13 active VSS 5
rlow14 done VSS 5
rlow15 chop VSS 5
rlow16 az VSS 5
rlow17 strobe VSS 5
rhigh0 alternate0 VDD 5
rhigh1 alternate1 VDD 5
rhigh2 alternate2 VDD 5
rhigh3 alternate3 VDD 5
rhigh4 alternate4 VDD 5
rhigh5 alternate5 VDD 5

* Clock gates, disabled
renable gate_enable VSS 5
xgate0 dclk gate_enable VSS VSS VDD VDD gated_clock_0 sky130_fd_sc_hd__dlclkp_1
xgate1 dclk gate_enable VSS VSS VDD VDD gated_clock_1 sky130_fd_sc_hd__dlclkp_1
xgate2 dclk gate_enable VSS VSS VDD VDD gated_clock_2 sky130_fd_sc_hd__dlclkp_1
.ends iqmod_calibration
