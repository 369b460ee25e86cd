* ssb: whole modulator, full-scale 12.5 MHz tone from the operating point
.include build/logic/iqmod_logic.spice
.include spice/iqmod_calibration_idle.spice
.include spice/iqmod.spice
.include benches/tone.inc

* Device bypass cuts the run time by a third. Against runs without it (10 ps at tt, and the worst
* ss_cold mismatch sample) the figures moved by less than 0.4% in amplitude and 0.3 dB.
.option bypass=1

* DCLK rises 312.5 ps after a CLK rising edge, midway between CLK edges
.param dclk_delay=0.3125n

* CLK duty cycle at mid-swing, set by the pulse width
.param clk_duty=0.5
.param t_stop=100n

* Supply of the IP
vdd vdd 0 {vdd}

* Clocks from their own sources through 50 Ohm, width half the period less one edge
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {clk_duty*1.25n-50p} 1.25n)
vclkb clkb_src 0 pulse({vdd} 0 0 50p 50p {clk_duty*1.25n-50p} 1.25n)
vdclk dclk_src 0 pulse(0 {vdd} {dclk_delay} 50p 50p 4.95n 10n)
rclk clk_src CLK 50
rclkb clkb_src CLKB 50
rdclk dclk_src DCLK 50
* Reset through the operating point, released 250 ps before the first DCLK edge, so the
* calibration logic starts idle and the switch registers at mid-scale
vrst RST_N 0 pwl(0 0 10p 0 60p {vdd})

* No calibration, wanted sideband above the carrier
vcal CAL 0 0
vsb SB 0 0

* Reference current with its source resistance
iref 0 IREF 20u
rref IREF 0 1meg

xdut vdd 0 CLK CLKB DCLK RST_N I0 I1 I2 I3 I4 I5 I6 Q0 Q1 Q2 Q3 Q4 Q5 Q6 IREF OUTP OUTN CAL SB CAL_DONE iqmod

* PA-driver input
cloadp OUTP 0 0.5p
cloadn OUTN 0 0.5p

* Divider state at t=0
.ic v(xdut.xanalog.xdiv.master)={vdd} v(xdut.xanalog.xdiv.master_b)=0 v(xdut.xanalog.xdiv.slave)=0 v(xdut.xanalog.xdiv.slave_b)={vdd}

.tran 20p {t_stop}
.save v(OUTP) v(OUTN) v(CLK) v(DCLK) i(vdd)

* DAC nodes and the LO at the TG gates, for the I/Q balance of the same record
.save v(xdut.xanalog.dac_ip) v(xdut.xanalog.dac_in) v(xdut.xanalog.dac_qp) v(xdut.xanalog.dac_qn)
.save v(xdut.xanalog.xmix.lo_i) v(xdut.xanalog.xmix.lo_ib) v(xdut.xanalog.xmix.lo_q) v(xdut.xanalog.xmix.lo_qb)
.control
run
meas tran supply_a avg i(vdd) from=20n to=100n
let supply_ma = -1000*supply_a
echo "supply_ma = $&supply_ma"
set wr_singlescale
set wr_vecnames
wrdata ssb.dat v(outp) v(outn) v(clk) v(dclk) v(xdut.xanalog.dac_ip) v(xdut.xanalog.dac_in) v(xdut.xanalog.dac_qp) v(xdut.xanalog.dac_qn) v(xdut.xanalog.xmix.lo_i) v(xdut.xanalog.xmix.lo_ib) v(xdut.xanalog.xmix.lo_q) v(xdut.xanalog.xmix.lo_qb)
quit
.endc
.end
