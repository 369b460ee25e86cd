Mixer core I/Q timing skew at the TG gates

.param f_lo=400e6 edge=50p dac_cm=0.25
.param period={1/f_lo}

* Supply the core on its own
vsup vdd 0 {vdd}

* Quadrature inputs through 50 Ohm, Q leading I by a quarter period.
* The width is half the period less one edge, so each input is 50% at mid-swing.
vi i_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vib ib_source 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
vq q_source 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
vqb qb_source 0 pulse({vdd} 0 {period/4} {edge} {edge} {period/2-edge} {period})
ri i_source i 50
rib ib_source ib 50
rq q_source q 50
rqb qb_source qb 50

xcore i ib q qb dac_ip dac_in dac_qp dac_qn sump sumn vdd 0 mixer_core

* Load the DAC nodes with R_L and the reconstruction MIM to the DAC common mode
vcm cm 0 {dac_cm}
xrip dac_ip cm 0 sky130_fd_pr__res_high_po W=5.73 L=16.4
xrin dac_in cm 0 sky130_fd_pr__res_high_po W=5.73 L=16.4
xrqp dac_qp cm 0 sky130_fd_pr__res_high_po W=5.73 L=16.4
xrqn dac_qn cm 0 sky130_fd_pr__res_high_po W=5.73 L=16.4
xcip dac_ip cm sky130_fd_pr__cap_mim_m3_1 W=27.6 L=27.6
xcin dac_in cm sky130_fd_pr__cap_mim_m3_1 W=27.6 L=27.6
xcqp dac_qp cm sky130_fd_pr__cap_mim_m3_1 W=27.6 L=27.6
xcqn dac_qn cm sky130_fd_pr__cap_mim_m3_1 W=27.6 L=27.6

* Stand in for the output buffer's input, about 60 fF a side
xcsp sump 0 sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3
xcsn sumn 0 sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3

.control
set noaskquit
save v(xcore.lo_i) v(xcore.lo_ib) v(xcore.lo_q) v(xcore.lo_qb)
tran 1p 15n

* Hand the four gates to benches/skew.py, which measures over 5 to 15 ns
set wr_singlescale
set wr_vecnames
wrdata core_skew.dat v(xcore.lo_i) v(xcore.lo_ib) v(xcore.lo_q) v(xcore.lo_qb)
.endc
.end
