Output buffer step response, gain and sink headroom

* Keep device bypass off here. With it, the 20 mV step rings at 0.5 GHz and
* reads three times the overshoot of an exact solution.
.option bypass=0

* Bias from the real bias cell, IREF with its source resistance
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1Meg
xbias iref vbp vbpc vbo vbn vdd 0 bias

* Gates of both DACs' unit sources and cascodes, estimated
Cvbp vbp vdd 2.3p
Cvbpc vbpc vdd 2.3p

* Buffer on its own supply for the current figure
Vbuf vddbuf 0 {vdd}
x1 inp inn outp outn vbo vbn vddbuf 0 out_buffer

* Sum node source per side: the two R_S branches in parallel, R_on/2 of the
* commutators, the sum MIM pair and its wire
Vcm cm 0 0.2
XRSP cm rsp 0 sky130_fd_pr__res_high_po W=5.73 L=25.85 mult=1 m=1
Ronp rsp sump 200
XCSP1 sump 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6 MF=1 m=1
XCSP2 sump 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6 MF=1 m=1
Cwsp sump 0 3f
XRSN cm rsn 0 sky130_fd_pr__res_high_po W=5.73 L=25.85 mult=1 m=1
Ronn rsn sumn 200
XCSN1 sumn 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6 MF=1 m=1
XCSN2 sumn 0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6 MF=1 m=1
Cwsn sumn 0 3f

* Step and tone sources between C_sum and the gate. A source ahead of R_S/2
* would be filtered by the sum pole and hide any ringing.
.param step=0.01 tone=0
Vstepp stepp sump dc 0 ac 0.5 pwl(0 0 1n 0 1.02n {step})
Vstepn stepn sumn dc 0 ac 0.5 180 pwl(0 0 1n 0 1.02n {-step})
Vtonep inp stepp sin(0 {tone} 412.5Meg 0 0 0)
Vtonen inn stepn sin(0 {tone} 412.5Meg 0 0 180)

* PA driver input, 0.5 pF per side
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p

.control
save v(inp) v(inn) v(outp) v(outn) v(x1.dp) v(x1.dn) v(vbo) i(vbuf) i(vtonep) @m.x1.xmbp.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xmbn.msky130_fd_pr__nfet_01v8_lvt[id]

* Operating point
op
let out_cm = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&out_cm"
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

* Full-scale tone, 0.06 to 0.36 V per side, over four periods after two.
* The gate current moves C_sum, so the gate swings a little more than the
* tone and g_buf is taken against the gate itself.
alterparam step=0
alterparam tone=0.15
reset
save v(inp) v(inn) v(outp) v(outn) v(x1.dp) v(x1.dn) v(vbo) i(vbuf) i(vtonep) @m.x1.xmbp.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xmbn.msky130_fd_pr__nfet_01v8_lvt[id]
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
