* startup: whole modulator from a 5 ns supply ramp, clocks and tone running
.include build/logic/iqmod_logic.spice
.include spice/iqmod_calibration_idle.spice
.include spice/iqmod.spice
.include benches/tone.inc

* Keep device bypass off here. With it, the bias lines wander by 1 to 2 mV between code slots and
* never meet the 1 mV settling test.
.option bypass=0

* DCLK rises 312.5 ps after a CLK rising edge, midway between CLK edges
.param dclk_delay=0.3125n

* CLK duty cycle at mid-swing, set by the pulse width
.param clk_duty=0.5

* Supply ramps from zero in 5 ns
vdd vdd 0 pwl(0 0 5n {vdd})

* Clocks from their own sources through 50 Ohm, width half the period less one edge
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {clk_duty*1.25n-50p} 1.25n)
vclkb clkb_src 0 pulse({vdd} 0 0 50p 50p {clk_duty*1.25n-50p} 1.25n)
vdclk dclk_src 0 pulse(0 {vdd} {dclk_delay} 50p 50p 4.95n 10n)
rclk clk_src CLK 50
rclkb clkb_src CLKB 50
rdclk dclk_src DCLK 50

* Reset released 10 ns after the ramp
vrst RST_N 0 pwl(0 0 15n 0 15.05n {vdd})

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

.tran 20p 160n uic
.save v(OUTP) v(OUTN) v(xdut.xanalog.VBP) v(xdut.xanalog.VBPC) v(xdut.xanalog.VBO) v(xdut.xanalog.VBN)
.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(outp) v(outn) v(xdut.xanalog.vbp) v(xdut.xanalog.vbpc) v(xdut.xanalog.vbo) v(xdut.xanalog.vbn)
quit
.endc
.end
