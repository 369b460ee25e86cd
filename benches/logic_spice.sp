Switch and calibration logic on transistors from its generated SPICE view, through reset and a CAL edge
.include build/logic/iqmod_logic.spice
.include build/logic/iqmod_calibration.spice

* Device bypass and a 100 ps maximum step take the run at tt from 306 to 65 s. Against the run with
* neither, the switch lines' edges moved by under 20 ps and every sampled code was the same.
.option bypass=1

* Whole-circuit decks hold the calibration in its idle stand-in, so this is the one bench in which
* the calibration's own SPICE view drives the switch lines. The detector's decisions are held low:
* the codes during a calibration do not depend on them.

* DAC clock at 100 MHz through 50 Ohm with 50 ps edges, as in the ssb bench
vdd vdd 0 {vdd}
vdclk dclk_src 0 pulse(0 {vdd} 0.3125n 50p 50p 4.95n 10n)
rdclk dclk_src DCLK 50

* Reset released at 12 ns, CAL rises at 21 ns, between DCLK edges
vrst RST_N 0 pwl(0 0 12n 0 12.05n {vdd})
vcal CAL 0 pwl(0 0 21n 0 21.05n {vdd})
vsb SB 0 0
vdeci DEC_I 0 0
vdecq DEC_Q 0 0

* I pins at code 100 (1100100), Q pins at code 20 (0010100)
vi0 I0 0 0
vi1 I1 0 0
vi2 I2 0 {vdd}
vi3 I3 0 0
vi4 I4 0 0
vi5 I5 0 {vdd}
vi6 I6 0 {vdd}
vq0 Q0 0 0
vq1 Q1 0 0
vq2 Q2 0 {vdd}
vq3 Q3 0 0
vq4 Q4 0 {vdd}
vq5 Q5 0 0
vq6 Q6 0 0

xdut DCLK RST_N I0 I1 I2 I3 I4 I5 I6 Q0 Q1 Q2 Q3 Q4 Q5 Q6
+ ISW0 ISW1 ISW2 ISW3 ISW4 ISW5 ISW6 ISW7 ISW8 ISW9 ISW10
+ QSW0 QSW1 QSW2 QSW3 QSW4 QSW5 QSW6 QSW7 QSW8 QSW9 QSW10
+ CAL SB DEC_I DEC_Q CAL_DONE TI0 TI1 TI2 TI3 TI4 TI5 TQ0 TQ1 TQ2 TQ3 TQ4 TQ5
+ SENSE_EN CHOP AZ STROBE vdd 0 iqmod_logic

* 8 fF on each switch line in place of the DAC that it drives
cisw0 ISW0 0 8f
cisw1 ISW1 0 8f
cisw2 ISW2 0 8f
cisw3 ISW3 0 8f
cisw4 ISW4 0 8f
cisw5 ISW5 0 8f
cisw6 ISW6 0 8f
cisw7 ISW7 0 8f
cisw8 ISW8 0 8f
cisw9 ISW9 0 8f
cisw10 ISW10 0 8f
cqsw0 QSW0 0 8f
cqsw1 QSW1 0 8f
cqsw2 QSW2 0 8f
cqsw3 QSW3 0 8f
cqsw4 QSW4 0 8f
cqsw5 QSW5 0 8f
cqsw6 QSW6 0 8f
cqsw7 QSW7 0 8f
cqsw8 QSW8 0 8f
cqsw9 QSW9 0 8f
cqsw10 QSW10 0 8f

.tran 20p 121n 0 100p
.save v(dclk) v(sense_en) v(isw0) v(isw1) v(isw2) v(isw3) v(isw4) v(isw5) v(isw6) v(isw7) v(isw8) v(isw9) v(isw10)
.save v(qsw0) v(qsw1) v(qsw2) v(qsw3) v(qsw4) v(qsw5) v(qsw6) v(qsw7) v(qsw8) v(qsw9) v(qsw10)
.control
run
set wr_singlescale
set wr_vecnames
wrdata logic_spice.dat v(dclk) v(sense_en) v(isw0) v(isw1) v(isw2) v(isw3) v(isw4) v(isw5) v(isw6) v(isw7) v(isw8) v(isw9) v(isw10) v(qsw0) v(qsw1) v(qsw2) v(qsw3) v(qsw4) v(qsw5) v(qsw6) v(qsw7) v(qsw8) v(qsw9) v(qsw10)
quit
.endc
.end
