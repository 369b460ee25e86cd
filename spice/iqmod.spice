* I/Q quadrature modulator top

.subckt iqmod VDD VSS CLK CLKB DCLK RST_N I0 I1 I2 I3 I4 I5 I6 Q0 Q1 Q2 Q3 Q4 Q5 Q6 IREF OUTP OUTN
+ CAL SB CAL_DONE

* Switch, sideband and calibration logic
xlogic DCLK RST_N I0 I1 I2 I3 I4 I5 I6 Q0 Q1 Q2 Q3 Q4 Q5 Q6
+ SWI0 SWI1 SWI2 SWI3 SWI4 SWI5 SWI6 SWI7 SWI8 SWI9 SWI10
+ SWQ0 SWQ1 SWQ2 SWQ3 SWQ4 SWQ5 SWQ6 SWQ7 SWQ8 SWQ9 SWQ10
+ CAL SB DEC_I DEC_Q CAL_DONE TI0 TI1 TI2 TI3 TI4 TI5 TQ0 TQ1 TQ2 TQ3 TQ4 TQ5
+ SENSE_EN CHOP AZ STROBE VDD VSS iqmod_logic

* Analog blocks
xanalog SWI0 SWI1 SWI2 SWI3 SWI4 SWI5 SWI6 SWI7 SWI8 SWI9 SWI10
+ SWQ0 SWQ1 SWQ2 SWQ3 SWQ4 SWQ5 SWQ6 SWQ7 SWQ8 SWQ9 SWQ10
+ TI0 TI1 TI2 TI3 TI4 TI5 TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 SENSE_EN CHOP AZ STROBE DEC_I DEC_Q
+ CLK CLKB DCLK IREF OUTP OUTN VDD VSS iqmod_analog

* Wire loads of the switch lines
CWSWI0 SWI0 VSS 3f
CWSWI1 SWI1 VSS 3f
CWSWI2 SWI2 VSS 3f
CWSWI3 SWI3 VSS 3f
CWSWI4 SWI4 VSS 3f
CWSWI5 SWI5 VSS 3f
CWSWI6 SWI6 VSS 3f
CWSWI7 SWI7 VSS 3f
CWSWI8 SWI8 VSS 3f
CWSWI9 SWI9 VSS 3f
CWSWI10 SWI10 VSS 3f
CWSWQ0 SWQ0 VSS 3f
CWSWQ1 SWQ1 VSS 3f
CWSWQ2 SWQ2 VSS 3f
CWSWQ3 SWQ3 VSS 3f
CWSWQ4 SWQ4 VSS 3f
CWSWQ5 SWQ5 VSS 3f
CWSWQ6 SWQ6 VSS 3f
CWSWQ7 SWQ7 VSS 3f
CWSWQ8 SWQ8 VSS 3f
CWSWQ9 SWQ9 VSS 3f
CWSWQ10 SWQ10 VSS 3f

* Wire loads of the trim and detector lines
CWTI0 TI0 VSS 3f
CWTI1 TI1 VSS 3f
CWTI2 TI2 VSS 3f
CWTI3 TI3 VSS 3f
CWTI4 TI4 VSS 3f
CWTI5 TI5 VSS 3f
CWTQ0 TQ0 VSS 3f
CWTQ1 TQ1 VSS 3f
CWTQ2 TQ2 VSS 3f
CWTQ3 TQ3 VSS 3f
CWTQ4 TQ4 VSS 3f
CWTQ5 TQ5 VSS 3f
CWSENSE_EN SENSE_EN VSS 3f
CWCHOP CHOP VSS 3f
CWAZ AZ VSS 3f
CWSTROBE STROBE VSS 3f
CWDEC_I DEC_I VSS 3f
CWDEC_Q DEC_Q VSS 3f

.ends iqmod

* Analog part of the modulator, driven by the DAC switch lines, which the DACs latch on DCLK's falling edge
.subckt iqmod_analog SWI0 SWI1 SWI2 SWI3 SWI4 SWI5 SWI6 SWI7 SWI8 SWI9 SWI10
+ SWQ0 SWQ1 SWQ2 SWQ3 SWQ4 SWQ5 SWQ6 SWQ7 SWQ8 SWQ9 SWQ10
+ TI0 TI1 TI2 TI3 TI4 TI5 TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 SENSE_EN CHOP AZ STROBE DEC_I DEC_Q
+ CLK CLKB DCLK IREF OUTP OUTN VDD VSS

* DACs, unary lines first
xdaci SWI4 SWI5 SWI6 SWI7 SWI8 SWI9 SWI10 SWI0 SWI1 SWI2 SWI3 DCLK DAC_IP DAC_IN VBP VBPC VDD VSS iq_dac
xdacq SWQ4 SWQ5 SWQ6 SWQ7 SWQ8 SWQ9 SWQ10 SWQ0 SWQ1 SWQ2 SWQ3 DCLK DAC_QP DAC_QN VBP VBPC VDD VSS iq_dac

* Carrier trim of each DAC
xtrimi TI0 TI1 TI2 TI3 TI4 TI5 DAC_IP DAC_IN VBP VBPC VDD VSS trim_dac
xtrimq TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 DAC_QP DAC_QN VBP VBPC VDD VSS trim_dac

* Bias
xbias IREF VBP VBPC VBO VBN VDD VSS bias

* Quadrature LO and commutators
xdiv CLK CLKB LO_I LO_IB LO_Q LO_QB VDD VSS quad_divider
xmix LO_I LO_IB LO_Q LO_QB DAC_IP DAC_IN DAC_QP DAC_QN SUMP SUMN VDD VSS mixer_core

* Output buffer
xbuf SUMP SUMN OUTP OUTN VBO VBN VDD VSS out_buffer

* Carrier detector on the output. It takes the divider's phases a quarter LO period later than the
* commutators, because the LO drivers, the sum pole and the buffer lag the output by about 90 degrees:
* its I mixer runs on LO_QB and its Q mixer on LO_I, so each decision follows its own trim.
xsense OUTP OUTN LO_QB LO_Q LO_I LO_IB SENSE_EN CHOP AZ STROBE DEC_I DEC_Q VBN VDD VSS carrier_sense

* Wire loads between blocks
CWDIP DAC_IP VSS 10f
CWDIN DAC_IN VSS 10f
CWDQP DAC_QP VSS 10f
CWDQN DAC_QN VSS 10f
CWLOI LO_I VSS 4f
CWLOIB LO_IB VSS 4f
CWLOQ LO_Q VSS 4f
CWLOQB LO_QB VSS 4f
CWSUMP SUMP VSS 3f
CWSUMN SUMN VSS 3f
CWVBP VBP VSS 20f
CWVBPC VBPC VSS 20f
CWVBO VBO VSS 10f
CWVBN VBN VSS 10f
CWOUTP OUTP VSS 5f
CWOUTN OUTN VSS 5f
CWDCLK DCLK VSS 10f

.ends iqmod_analog
