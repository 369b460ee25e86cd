Commutator on-resistance and sum pole of the mixer core

* Hold the LO inputs static with both commutators on their direct phase
vsup vdd 0 {vdd}
vloi lo_i 0 {vdd}
vloib lo_ib 0 0
vloq lo_q 0 {vdd}
vloqb lo_qb 0 0

* Bias for the DAC pair and the output buffer
iref 0 iref 20u
rref iref 0 1meg
xbias iref vbp vbpc vbo vbn vdd 0 bias

* DAC pair, switch lines held from the supply in two groups each: the first four unary lines,
* which are on at mid-code, and the other seven. The control section sets the codes. DCLK is tied
* low, so the DAC latches stay transparent and follow the held lines.
vihi ihi 0 {vdd}
vilo ilo 0 {vdd}
vqhi qhi 0 {vdd}
vqlo qlo 0 0
xdaci ihi ihi ihi ihi ilo ilo ilo ilo ilo ilo ilo 0 dac_ip dac_in vbp vbpc vdd 0 iq_dac
xdacq qhi qhi qhi qhi qlo qlo qlo qlo qlo qlo qlo 0 dac_qp dac_qn vbp vbpc vdd 0 iq_dac

* Links from the DAC nodes to the mixer core, each with a zero-volt source to read its current
vaip dac_ip aip 0
vain dac_in ain 0
vaqp dac_qp aqp 0
vaqn dac_qn aqn 0
rlip aip sw_ip 1m
rlin ain sw_in 1m
rlqp aqp sw_qp 1m
rlqn aqn sw_qn 1m

* Sources that hold the switch side of the DAC nodes at AC ground for the sum pole, open until then
vfix fix 0 0.25
rfip fix sw_ip 1e12
rfin fix sw_in 1e12
rfqp fix sw_qp 1e12
rfqn fix sw_qn 1e12

* Wire loads of the DAC nodes, as in iqmod
cwdip dac_ip 0 10f
cwdin dac_in 0 10f
cwdqp dac_qp 0 10f
cwdqn dac_qn 0 10f

* Load the sum nodes with the output buffer and its 0.5 pF loads
xbuf sump sumn outp outn vbo vbn vdd 0 out_buffer
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* AC probe current into SUMP, zero outside .ac
isump 0 sump dc 0 ac 1

* The drawn core, so that the sum node carries its wiring
xdut lo_i lo_ib lo_q lo_qb sw_ip sw_in sw_qp sw_qn sump sumn vdd 0 mixer_core

.control
set noaskquit

* Find R_on of the I_P gate in place at the top of the loaded swing, with I at full scale (127) and Q
* at mid-code (64). DAC_IP then drives 2(R_S + R_on) into the common mode, as under a running LO with
* a sum node much faster than the LO. The real sum node is slower and loads DAC_IP a little more, so
* this top, and R_on with it, errs on the high side.
op
let vtop_mv = v(sw_ip)*1000
let ron_top = (v(sw_ip) - v(xdut.xswitch_i_to_sump)) / i(vaip)
let vds_top_mv = (v(sw_ip) - v(xdut.xswitch_i_to_sump))*1000
echo "dac_top_mv = $&vtop_mv"
echo "ron_vds_top_mv = $&vds_top_mv"
echo "ron_top_ohm = $&ron_top"

* Find R_on again at mid-code (64 on both DACs), where every DAC node sits at the common mode
alter vilo dc = 0
op
let dac_cm = (v(sw_ip) + v(sw_in) + v(sw_qp) + v(sw_qn))/4
let dac_cm_mv = dac_cm*1000
let ron_cm = (v(sw_ip) - v(xdut.xswitch_i_to_sump)) / i(vaip)
echo "dac_cm_mv = $&dac_cm_mv"
echo "ron_cm_ohm = $&ron_cm"

* Hold the switch side of the DAC nodes at that common mode, as the DAC MIMs do at RF, and find the
* -3 dB point of the sum node's impedance
set cm_text = "$&dac_cm"
alter vfix dc = $cm_text
alter rlip = 1e12
alter rlin = 1e12
alter rlqp = 1e12
alter rlqn = 1e12
alter rfip = 1m
alter rfin = 1m
alter rfqp = 1m
alter rfqn = 1m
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
