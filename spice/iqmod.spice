* I/Q quadrature modulator top

.subckt iqmod VDD VSS CLK CLKB DCLK RST_N I0 I1 I2 I3 I4 I5 I6 Q0 Q1 Q2 Q3 Q4 Q5 Q6 IREF OUTP OUTN

* Switch logic
xlogic DCLK RST_N I0 I1 I2 I3 I4 I5 I6 Q0 Q1 Q2 Q3 Q4 Q5 Q6
+ SWI0 SWI1 SWI2 SWI3 SWI4 SWI5 SWI6 SWI7 SWI8 SWI9 SWI10
+ SWQ0 SWQ1 SWQ2 SWQ3 SWQ4 SWQ5 SWQ6 SWQ7 SWQ8 SWQ9 SWQ10 VDD VSS iqmod_logic

* Analog blocks
xanalog SWI0 SWI1 SWI2 SWI3 SWI4 SWI5 SWI6 SWI7 SWI8 SWI9 SWI10
+ SWQ0 SWQ1 SWQ2 SWQ3 SWQ4 SWQ5 SWQ6 SWQ7 SWQ8 SWQ9 SWQ10 CLK CLKB DCLK IREF OUTP OUTN VDD VSS iqmod_analog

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

.ends iqmod

* Analog part of the modulator, driven by the DAC switch lines, which the DACs latch on DCLK's falling edge
.subckt iqmod_analog SWI0 SWI1 SWI2 SWI3 SWI4 SWI5 SWI6 SWI7 SWI8 SWI9 SWI10
+ SWQ0 SWQ1 SWQ2 SWQ3 SWQ4 SWQ5 SWQ6 SWQ7 SWQ8 SWQ9 SWQ10 CLK CLKB DCLK IREF OUTP OUTN VDD VSS

* DACs, unary lines first
xdaci SWI4 SWI5 SWI6 SWI7 SWI8 SWI9 SWI10 SWI0 SWI1 SWI2 SWI3 DCLK DAC_IP DAC_IN VBP VBPC VDD VSS iq_dac
xdacq SWQ4 SWQ5 SWQ6 SWQ7 SWQ8 SWQ9 SWQ10 SWQ0 SWQ1 SWQ2 SWQ3 DCLK DAC_QP DAC_QN VBP VBPC VDD VSS iq_dac

* Bias
xbias IREF VBP VBPC VBO VBN VDD VSS bias

* Quadrature LO and commutators
xdiv CLK CLKB LO_I LO_IB LO_Q LO_QB VDD VSS quad_divider
xmix LO_I LO_IB LO_Q LO_QB DAC_IP DAC_IN DAC_QP DAC_QN SUMP SUMN VDD VSS mixer_core

* Output buffer
xbuf SUMP SUMN OUTP OUTN VBO VBN VDD VSS out_buffer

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
