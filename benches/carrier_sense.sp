Carrier sense decisions, kick-back and supply (the input load is the sense_load bench's)

* Keep device bypass off. It distorts sub-millivolt signals (see the buffer bench).
.option bypass=0

* A 1 TOhm shunt on every node: with SENSE_EN low the detector's floating nodes at ff_hot otherwise
* stop a run on a time step too small
.option rshunt=1e12

.param fclk=800e6 edge=50p
.param period={1/fclk}

* DCLK rises 312.5 ps after a CLK rising edge, as in the ssb bench, and the logic's outputs
* follow 0.3 ns later
.param dclk_delay=0.3125n
.param t0={dclk_delay+0.3n}

* Detector enable and the sum node's common mode
.param sense_en=1 sum_cm=0.25

* Supplies, the detector on its own
vdd vdd 0 {vdd}
vsense vdd_sense 0 {vdd}

* Clocks from their own sources through 50 Ohm, width half the period less one edge
vclk clk_src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vclkb clkb_src 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rclk clk_src CLK 50
rclkb clkb_src CLKB 50

* Divider loaded by the mixer core, whose DAC ports sit on the DAC common mode
xdiv CLK CLKB LO_I LO_IB LO_Q LO_QB vdd 0 quad_divider
xcore LO_I LO_IB LO_Q LO_QB dac dac dac dac core_sump core_sumn vdd 0 mixer_core
vdac dac 0 0.25
ccoresump core_sump 0 60f
ccoresumn core_sumn 0 60f
cwloi LO_I 0 4f
cwloib LO_IB 0 4f
cwloq LO_Q 0 4f
cwloqb LO_QB 0 4f

* Divider state at t=0
.ic v(xdiv.master)={vdd} v(xdiv.master_b)=0 v(xdiv.slave)=0 v(xdiv.slave_b)={vdd}

* Bias and output buffer into the PA-driver input
iref 0 IREF 20u
rref IREF 0 1meg
xbias IREF VBP VBPC VBO VBN vdd 0 bias
xbuf SUMP SUMN OUTP OUTN VBO VBN vdd 0 out_buffer
cwvbo VBO 0 10f
cwvbn VBN 0 10f
cwoutp OUTP 0 5f
cwoutn OUTN 0 5f
cloadp OUTP 0 0.5p
cloadn OUTN 0 0.5p

* Each LO phase's fundamental from an ideal series tank (Q of 20 at 400 MHz), so that the carrier
* follows the divider's phase in every run, whatever state the divider starts in
etanki tank_i_in 0 LO_I 0 1
ltanki tank_i_in tank_i_mid 100n
ctanki tank_i_mid tank_i 1.5831p
rtanki tank_i 0 12.566
etankq tank_q_in 0 LO_Q 0 1
ltankq tank_q_in tank_q_mid 100n
ctankq tank_q_mid tank_q 1.5831p
rtankq tank_q 0 12.566

* Carrier on the detector axes, its sign reversed at the third comparison, plus the alternation,
* whose sign follows the DAC outputs, which move on DCLK's falling edge
* Their weights on the two tanks are set by the control section
.param carrier_ii=0 carrier_iq=0 alt_i=0 alt_q=0
vsign sign 0 pwl(0 1 {t0+240n} 1 {t0+241n} -1)
vsquare square 0 pulse(1 -1 {dclk_delay+5.5n} 1n 1n 9n 20n)
bsig sig 0 V = v(sign)*({carrier_ii}*v(tank_i) + {carrier_iq}*v(tank_q)) + v(square)*({alt_i}*v(tank_i) + {alt_q}*v(tank_q))
vcm cm 0 {sum_cm}
esump sump_src cm sig 0 0.5
esumn sumn_src cm sig 0 -0.5
vacp SUMP sump_src dc 0 ac 0.5
vacn SUMN sumn_src dc 0 ac 0.5 180

* Calibration schedule, 12 DCLK periods a comparison: AZ in periods 0 to 7, STROBE in period 10,
* CHOP 0 then 1
* SENSE_EN falls at 10 ns when sense_en is 0, so that every run starts from the enabled operating point
ven SENSE_EN 0 pwl(0 {vdd} 10n {vdd} 10.1n {sense_en*vdd})
vaz AZ 0 pulse({vdd} 0 {t0+80n} 100p 100p {40n-100p} 120n)
vstrobe STROBE 0 pulse(0 {vdd} {t0+100n} 100p 100p {10n-100p} 120n)
vchop CHOP 0 pulse(0 {vdd} {t0+120n} 100p 100p {120n-100p} 240n)

xsense OUTP OUTN LO_I LO_IB LO_Q LO_QB SENSE_EN CHOP AZ STROBE DEC_I DEC_Q VBN vdd_sense 0 carrier_sense

* One flop input and its wire on each decision
cdeci DEC_I 0 5f
cdecq DEC_Q 0 5f


.control
set noaskquit
let w0 = 2*pi*400e6

* Output common mode with the detector enabled
alterparam sense_en=1
reset
op
let out_cm = (v(outp) + v(outn))/2
echo "out_cm_v = $&out_cm"

* Buffer gain at 400 MHz
ac lin 1 400e6 400e6
let gain = v(outp) - v(outn)
let gain_mag = mag(gain)
let gain_ph = ph(gain)
echo "buffer_gain = $&gain_mag"
set gain_mag_text = "$&gain_mag"
set gain_ph_text = "$&gain_ph"

* Kick-back: carrier at the output with the detector enabled, no input carrier. The windows hold
* 8 LO periods.
reset
save v(outp) v(outn) v(lo_i) v(lo_q)
tran 20p 30n
let run_end = time[length(time) - 1]
let vd = v(outp) - v(outn)
let vdc = vd*cos(w0*time)
let vds = vd*sin(w0*time)
let lic = v(lo_i)*cos(w0*time)
let lis = v(lo_i)*sin(w0*time)
let lqc = v(lo_q)*cos(w0*time)
let lqs = v(lo_q)*sin(w0*time)
let on_c = 1e99
let on_s = 1e99
let i_c = 1e99
let i_s = 1e99
let q_c = 1e99
let q_s = 1e99
meas tran on_c integ vdc from=10n to=30n > /dev/null
meas tran on_s integ vds from=10n to=30n > /dev/null
meas tran i_c integ lic from=10n to=30n > /dev/null
meas tran i_s integ lis from=10n to=30n > /dev/null
meas tran q_c integ lqc from=10n to=30n > /dev/null
meas tran q_s integ lqs from=10n to=30n > /dev/null
let kick_ok = (run_end gt 29.9n) and (on_c lt 1e98) and (on_s lt 1e98) and (i_c lt 1e98) and (i_s lt 1e98) and (q_c lt 1e98) and (q_s lt 1e98)

* Quadrature of the LO phases and the fundamental's amplitude, which the tanks pass unchanged.
* Neither depends on the divider's start state.
let delta = ph((q_c + j(q_s))/(i_c + j(i_s)))
let tank_amp = sqrt(i_c^2 + i_s^2)/10n
let lo_quadrature_deg = delta*180/pi
echo "lo_quadrature_deg = $&lo_quadrature_deg"
set kick_ok_text = "$&kick_ok"
set on_c_text = "$&on_c"
set on_s_text = "$&on_s"
set delta_text = "$&delta"
set tank_amp_text = "$&tank_amp"

* The same with the detector disabled from 10 ns, and its supply 20 ns later
alterparam sense_en=0
reset
save v(outp) v(outn) i(vsense)
tran 20p 50n
let off_ok = time[length(time) - 1] gt 49.9n
let vd = v(outp) - v(outn)
let vdc = vd*cos(w0*time)
let vds = vd*sin(w0*time)
let off_c = 1e99
let off_s = 1e99
let off_supply = 1e99
meas tran off_c integ vdc from=30n to=50n > /dev/null
meas tran off_s integ vds from=30n to=50n > /dev/null
meas tran off_supply avg i(vsense) from=30n to=50n > /dev/null
let kick_ok = $kick_ok_text
let on_c = $on_c_text
let on_s = $on_s_text
if kick_ok and off_ok and (off_c lt 1e98) and (off_s lt 1e98)
  let sense_kick_uv = 1e6*sqrt((on_c - off_c)^2 + (on_s - off_s)^2)/10n
  echo "sense_kick_uv = $&sense_kick_uv"
else
  echo "kick-back measurement failed"
end
if off_ok and (off_supply lt 1e98)
  let sense_off_na = -1e9*off_supply
  echo "sense_off_na = $&sense_off_na"
else
  echo "disabled supply measurement failed"
end

* Source that puts 0.35 mV peak on each axis at the output, +I and -Q first, then the reverse,
* and 2.2 mV of alternation at 45 degrees between the axes. Each axis is a sum of the two tank
* outputs that leads by the buffer's phase lag.
let gain_mag = $gain_mag_text
let psi = $gain_ph_text
let delta = $delta_text
let tank_amp = $tank_amp_text
let axis_ii = (cos(psi) - sin(psi)*cos(delta)/sin(delta))/tank_amp
let axis_iq = (sin(psi)/sin(delta))/tank_amp
let axis_qq = (cos(psi) + sin(psi)*cos(delta)/sin(delta))/tank_amp
let axis_qi = -(sin(psi)/sin(delta))/tank_amp
let amp = 0.35e-3/gain_mag
let carrier_ii = amp*axis_ii - amp*axis_qi
let carrier_iq = amp*axis_iq - amp*axis_qq
let alt_amp = 2.2e-3/gain_mag/(2*abs(cos(delta/2)))
let alt_i = alt_amp*(axis_ii + axis_qi)
let alt_q = alt_amp*(axis_iq + axis_qq)
set carrier_ii_text = "$&carrier_ii"
set carrier_iq_text = "$&carrier_iq"
set alt_i_text = "$&alt_i"
set alt_q_text = "$&alt_q"
alterparam sense_en=1
alterparam carrier_ii = $carrier_ii_text
alterparam carrier_iq = $carrier_iq_text
alterparam alt_i = $alt_i_text
alterparam alt_q = $alt_q_text
reset

* Four comparisons: (CHOP 0, CHOP 1) with +I and -Q, then with -I and +Q
save v(dec_i) v(dec_q) v(vdd) i(vsense) v(xsense.lip) v(xsense.lin) v(xsense.lqp) v(xsense.lqn)
tran 20p 482n
let valid = time[length(time) - 1] gt 481n
let t_start = 0.6125n
let supply_v = v(vdd)[0]
let high = 0.8*supply_v
let low = 0.2*supply_v
let latch_i = v(xsense.lip) - v(xsense.lin)
let latch_q = v(xsense.lqp) - v(xsense.lqn)
let expect_i = vector(4)
let expect_q = vector(4)
compose expect_i values 1 0 0 1
compose expect_q values 0 1 1 0
let sense_margin_mv = 1e99
let sense_errors = 0
let miss_i_first = 0
let miss_q_first = 0
let k = 0
while k lt 4
  let t_early = t_start + 120n*k + 105n
  let t_late = 0.3125n + 120n*k + 110n - 50p
  let t_strobe = t_start + 120n*k + 100n
  let di_early = 1e99
  let di_late = 1e99
  let dq_early = 1e99
  let dq_late = 1e99
  let li = 1e99
  let lq = 1e99
  meas tran di_early find v(dec_i) at=$&t_early > /dev/null
  meas tran di_late find v(dec_i) at=$&t_late > /dev/null
  meas tran dq_early find v(dec_q) at=$&t_early > /dev/null
  meas tran dq_late find v(dec_q) at=$&t_late > /dev/null
  meas tran li find latch_i at=$&t_strobe > /dev/null
  meas tran lq find latch_q at=$&t_strobe > /dev/null
  if (di_early gt 1e98) or (di_late gt 1e98) or (dq_early gt 1e98) or (dq_late gt 1e98) or (li gt 1e98) or (lq gt 1e98)
    let valid = 0
  end
  let di = ((di_early gt high) and (di_late gt high)) - ((di_early lt low) and (di_late lt low))
  let dq = ((dq_early gt high) and (dq_late gt high)) - ((dq_early lt low) and (dq_late lt low))

  * A decision is the pair (CHOP 0, CHOP 1). A level between the rails, a tie or a wrong pair is an error.
  let miss_i = (di ne 2*expect_i[k] - 1)
  let miss_q = (dq ne 2*expect_q[k] - 1)
  if (k eq 0) or (k eq 2)
    let miss_i_first = miss_i
    let miss_q_first = miss_q
  else
    let sense_errors = sense_errors + (miss_i_first or miss_i) + (miss_q_first or miss_q)
  end
  let mi = 1e3*li*(2*expect_i[k] - 1)
  let mq = 1e3*lq*(2*expect_q[k] - 1)
  if mi lt sense_margin_mv
    let sense_margin_mv = mi
  end
  if mq lt sense_margin_mv
    let sense_margin_mv = mq
  end
  echo "comparison $&k: dec_i $&di_early $&di_late, dec_q $&dq_early $&dq_late, latch input $&li $&lq"
  let k = k + 1
end

let sense_supply = 1e99
meas tran sense_supply avg i(vsense) from=$&t_start to=480n > /dev/null
if valid and (sense_supply lt 1e98)
  let sense_on_ua = -1e6*sense_supply
  echo "sense_errors = $&sense_errors"
  echo "sense_margin_mv = $&sense_margin_mv"
  echo "sense_on_ua = $&sense_on_ua"
else
  echo "decision measurement failed"
end
.endc
.end
