Switch quad on-resistance and sum pole

* Hold the LO static with both commutators on their direct phase
vsup vdd 0 {vdd}
vloi lo_i 0 {vdd}
vloib lo_ib 0 0
vloq lo_q 0 {vdd}
vloqb lo_qb 0 0

* Hold the DAC nodes with ideal sources, so they are AC ground
vdacip dac_ip 0 0.2
vdacin dac_in 0 0.2
vdacqp dac_qp 0 0.2
vdacqn dac_qn 0 0.2

* Load the sum nodes with the output buffer, biased by the bias cell, and its 0.5 pF loads
iref 0 iref 20u
rref iref 0 1meg
xbias iref vbp vbpc vbo vbn vdd 0 bias
cvbp vbp 0 2.3p
cvbpc vbpc 0 2.3p
xbuf sump sumn outp outn vbo vbn vdd 0 out_buffer
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* Force the sum node for the R_on test
vsump sump_force 0 0.2
rsump sump_force sump 1e12
isump 0 sump dc 0 ac 1

xdut dac_ip dac_in dac_qp dac_qn lo_i lo_ib lo_q lo_qb sump sumn vdd 0 switch_quad

.control
set noaskquit

* Find R_on of the I_P gate 10 mV below each source level
alter rsump = 1
alter vdacip dc = 0.44
alter vsump dc = 0.43
op
let ron_044 = (v(dac_ip) - v(xdut.i_to_sump)) / (-i(vdacip))
echo "ron_044_ohm = $&ron_044"

alter vdacip dc = 0.2
alter vsump dc = 0.19
op
let ron_02 = (v(dac_ip) - v(xdut.i_to_sump)) / (-i(vdacip))
echo "ron_02_ohm = $&ron_02"

* Float the sum node again and find the -3 dB point of its impedance
alter vsump dc = 0.2
alter rsump = 1e12
ac dec 200 10meg 20g
let zmag = mag(v(sump))
let zdc = zmag[0]
let sum_pole_hz = -1
meas ac sum_pole_hz when zmag = zdc/sqrt(2) fall=1 > /dev/null
if sum_pole_hz > 0
  let pole_mhz = sum_pole_hz / 1e6
  let rdc = zdc
  echo "sum_dc_ohm = $&rdc"
  echo "sum_pole_mhz = $&pole_mhz"
else
  echo "sum pole not found"
end
.endc
.end
