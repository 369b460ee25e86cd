Output buffer step response, gain and sink headroom

* Keep device bypass off here. With it, the 20 mV step rings at 0.5 GHz and
* reads three times the overshoot of an exact solution.
.option bypass=0

* Solve with the sparse solver here. The gate cluster (step and tone sources, follower gate and
* damper) has no conductance of its own to the rest of the circuit, and KLU's operating point put
* the gate 0.24 V off its sum node at ff_hot_lv, which read as 34% of overshoot.
.option sparse


* Bias from the real bias cell, IREF with its source resistance
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1Meg
xbias iref vbp vbpc vbo vbn vdd 0 bias

* Buffer on its own supply for the current figure
Vbuf vddbuf 0 {vdd}
x1 inp inn outp outn vbo vbn vddbuf 0 out_buffer

* Both DACs at mid-code (64, four unary lines on), switch lines held from the supply, DCLK tied
* low so that the DAC latches stay transparent
xdaci vdd vdd vdd vdd 0 0 0 0 0 0 0 0 dac_ip dac_in vbp vbpc vdd 0 iq_dac
xdacq vdd vdd vdd vdd 0 0 0 0 0 0 0 0 dac_qp dac_qn vbp vbpc vdd 0 iq_dac

* Mixer core with its LO inputs held, so that the direct switch of each pair is on
xcore vdd 0 vdd 0 dac_ip dac_in dac_qp dac_qn sump sumn vdd 0 mixer_core

* Wire loads between blocks, as in iqmod
Cwdip dac_ip 0 10f
Cwdin dac_in 0 10f
Cwdqp dac_qp 0 10f
Cwdqn dac_qn 0 10f
Cwsump sump 0 3f
Cwsumn sumn 0 3f
Cwoutp outp 0 5f
Cwoutn outn 0 5f

* Step and tone sources between the sum node and the gate. A source ahead of
* R_S/2 would be filtered by the sum pole and hide any ringing.
.param step=0.01 tone=0
Vstepp stepp sump dc 0 ac 0.5 pwl(0 0 1n 0 1.02n {step})
Vstepn stepn sumn dc 0 ac 0.5 180 pwl(0 0 1n 0 1.02n {-step})
Vtonep inp stepp sin(0 {tone} 412.5Meg 0 0 0)
Vtonen inn stepn sin(0 {tone} 412.5Meg 0 0 180)

* PA driver input, 0.5 pF per side
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p

.control
save v(inp) v(inn) v(sump) v(sumn) v(dac_ip) v(dac_in) v(dac_qp) v(dac_qn) v(outp) v(outn) v(x1.dp) v(x1.dn) v(vbo) i(vbuf) i(vtonep) @m.x1.xmbp.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xmbn.msky130_fd_pr__nfet_01v8_lvt[id]

* Operating point
op
let sum_cm = (v(sump) + v(sumn)) / 2
let dac_cm = (v(dac_ip) + v(dac_in) + v(dac_qp) + v(dac_qn)) / 4
let out_cm = (v(outp) + v(outn)) / 2
echo "sum_cm_v = $&sum_cm"
echo "dac_cm_v = $&dac_cm"
echo "out_cm_v = $&out_cm"
let tone_v = 0.76 * sum_cm
set tone_text = "$&tone_v"
let vbo_v = v(vbo)
echo "vbo_v = $&vbo_v"
let boot_ma = 1e3 * @m.x1.xmbp.msky130_fd_pr__nfet_01v8_lvt[id]
echo "boot_ma = $&boot_ma"

* Small-signal gain and input capacitance at the wanted sideband
ac lin 1 412.5Meg 412.5Meg
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let yin = -i(vtonep) / v(inp)
let cin = imag(yin) / (2 * pi * 412.5e6) * 1e15
let gain_412 = gain
let cin_ff = real(cin)
echo "gain_412 = $&gain_412"
echo "cin_ff = $&cin_ff"

* Differential step, 20 mV with a 20 ps edge
tran 1p 6n
let vod = v(outp) - v(outn)
meas tran v_before avg vod from=0.8n to=1n
meas tran v_final avg vod from=5.5n to=6n
meas tran v_peak max vod from=1n to=6n
if v_final - v_before > 1m
  let ov = 100 * (v_peak - v_final) / (v_final - v_before)
  echo "overshoot_pct = $&ov"
else
  echo "step did not reach the output"
end

* Full-scale tone over four periods after two, 0.76 of the sum node's common
* mode a side (0.06 to 0.44 V at 0.25 V), so that it follows I_FS and R_L at the
* corner. The gate current moves the sum node, so the gate swings a little more
* than the tone and g_buf is taken against the gate itself.
echo "tone_v = $tone_text"
alterparam step=0
alterparam tone = $tone_text
reset
save v(inp) v(inn) v(sump) v(sumn) v(dac_ip) v(dac_in) v(dac_qp) v(dac_qn) v(outp) v(outn) v(x1.dp) v(x1.dn) v(vbo) i(vbuf) i(vtonep) @m.x1.xmbp.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xmbn.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2p 14.546n
let f0 = 412.5e6
let t1 = 2 / f0
let t2 = 6 / f0
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let ic = vid * cos(2 * pi * f0 * time)
let is = vid * sin(2 * pi * f0 * time)
let oc = vod * cos(2 * pi * f0 * time)
let os = vod * sin(2 * pi * f0 * time)
meas tran icos integ ic from=$&t1 to=$&t2
meas tran isin integ is from=$&t1 to=$&t2
meas tran ocos integ oc from=$&t1 to=$&t2
meas tran osin integ os from=$&t1 to=$&t2
let g_buf = sqrt(ocos^2 + osin^2) / sqrt(icos^2 + isin^2)
echo "g_buf = $&g_buf"
let ibuf = -i(vbuf)
meas tran ibuf_avg avg ibuf from=$&t1 to=$&t2
let buf_ma = ibuf_avg * 1e3
echo "buf_ma = $&buf_ma"

* Bootstrap current and sink headroom at the troughs
let ibp = @m.x1.xmbp.msky130_fd_pr__nfet_01v8_lvt[id]
let ibn = @m.x1.xmbn.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran ibp_min min ibp from=$&t1 to=$&t2
meas tran ibn_min min ibn from=$&t1 to=$&t2
let boot_min_ma = 1e3 * ibp_min
if ibn_min < ibp_min
  let boot_min_ma = 1e3 * ibn_min
end
echo "boot_min_ma = $&boot_min_ma"
meas tran dp_min min v(x1.dp) from=$&t1 to=$&t2
meas tran dn_min min v(x1.dn) from=$&t1 to=$&t2
let sink_vds_min_mv = 1e3 * dp_min
if dn_min < dp_min
  let sink_vds_min_mv = 1e3 * dn_min
end
echo "sink_vds_min_mv = $&sink_vds_min_mv"
.endc
.end
