Trim DAC step, range and monotonicity against the main DAC's LSB

* Supplies, split so that the trim DAC's own current can be read
vddb vddb 0 {vdd}
vddi vddi 0 {vdd}
vddt vddt 0 {vdd}

* Reference current with the SoC source's 1 MOhm
iref 0 iref 20u
rref iref 0 1meg

* Bias, with out_buffer's gate load as in dac_op
xbias iref vbp vbpc vbo vbn vddb 0 bias
cvbo vbo vddb 0.8p
cvbn vbn 0 0.7p

* Main DAC. DCLK is held low, so its latches stay transparent.
xi u1 u2 u3 u4 u5 u6 u7 b0 b1 b2 b3 dclk ip in vbp vbpc vddi 0 iq_dac
vdclk dclk_src 0 0
rdclk dclk_src dclk 50
cwdclk dclk 0 10f

* Main code lines through 50 Ohm, thermometer above and binary below, at code 127 until the
* control section sets them
vu1 du1 0 {vdd}
vu2 du2 0 {vdd}
vu3 du3 0 {vdd}
vu4 du4 0 {vdd}
vu5 du5 0 {vdd}
vu6 du6 0 {vdd}
vu7 du7 0 {vdd}
vb0 db0 0 {vdd}
vb1 db1 0 {vdd}
vb2 db2 0 {vdd}
vb3 db3 0 {vdd}
ru1 du1 u1 50
ru2 du2 u2 50
ru3 du3 u3 50
ru4 du4 u4 50
ru5 du5 u5 50
ru6 du6 u6 50
ru7 du7 u7 50
rb0 db0 b0 50
rb1 db1 b1 50
rb2 db2 b2 50
rb3 db3 b3 50

* Sum branch stand-in as in dac_op: 3.3 kOhm of res_high_po from each DAC node to a sum node
* that the control section sets to I_FS*R_L/2
vsum sum 0 0.25
xlip ip lip 0 sky130_fd_pr__res_high_po w=5.73 l=57 mult=1 m=1
xlin in lin 0 sky130_fd_pr__res_high_po w=5.73 l=57 mult=1 m=1
rkip lip sum 1e12
rkin lin sum 1e12

* Trim DAC on the main DAC's nodes, through 0 V sources that read its output currents
xt t0 t1 t2 t3 t4 t5 tp tn vbp vbpc vddt 0 trim_dac
vtp tp ip 0
vtn tn in 0
vt0 dt0 0 0
vt1 dt1 0 0
vt2 dt2 0 0
vt3 dt3 0 0
vt4 dt4 0 0
vt5 dt5 0 0
rt0 dt0 t0 50
rt1 dt1 t1 50
rt2 dt2 t2 50
rt3 dt3 t3 50
rt4 dt4 t4 50
rt5 dt5 t5 50

.control
* Save only what the figures read
save v(ip) v(in) v(vddt) i(vtp) i(vtn) i(vddt)

* Keep the results in the const plot, because each op opens a plot of its own. An op that fails
* opens none and leaves const current, which strcmp counts below. Codes are set by altering the
* line sources, which keeps the mismatch draws and needs no reset between the 69 operating points.
setplot const
let vmain = vector(4)
let vtrim = vector(64)
let failed = 0

* Take I_FS*R_L from code 127 with the links open, then set the sum node to half of it
op
strcmp stale $curplot const
let ifs_rl = v(ip)
let vhi = v(vddt)
set ifs_rl_text = "$&ifs_rl"
set vhi_text = "$&vhi"
setplot const
if $stale = 0
  let failed = failed + 1
end
let vhi = $vhi_text
let vsum_v = $ifs_rl_text/2
set vsum_text = "$&vsum_v"
alter vsum dc = $vsum_text
alter rkip = 1m
alter rkin = 1m

* Main DAC at codes 0, 63, 64 and 127, trim at code zero
let index = 0
foreach main 0 63 64 127
  let code = $main
  foreach unit 1 2 3 4 5 6 7
    let level = vhi*(floor(code/16) ge $unit)
    set level_text = "$&level"
    alter vu$unit dc = $level_text
  end
  foreach bit 0 1 2 3
    let weight = 2^$bit
    let level = vhi*(floor(code/weight) - 2*floor(code/(2*weight)))
    set level_text = "$&level"
    alter vb$bit dc = $level_text
  end
  op
  strcmp stale $curplot const
  let vd = v(ip) - v(in)
  set vd_text = "$&vd"
  setplot const
  if $stale = 0
    let failed = failed + 1
  end
  let vmain[index] = $vd_text
  let index = index + 1
end

* Trim codes -32 to +31 at main code 64, from the lowest; code 64 is left on the lines
let k = 0
while k lt 64
  let signed = k - 32
  let unsigned = signed + 64*(signed lt 0)
  foreach bit 0 1 2 3 4 5
    let weight = 2^$bit
    let level = vhi*(floor(unsigned/weight) - 2*floor(unsigned/(2*weight)))
    set level_text = "$&level"
    alter vt$bit dc = $level_text
  end
  op
  strcmp stale $curplot const
  let vd = v(ip) - v(in)
  let ip_abs = abs(i(vtp))
  let in_abs = abs(i(vtn))
  let inode = (ip_abs gt in_abs)*ip_abs + (ip_abs le in_abs)*in_abs
  let idd = -i(vddt)
  set vd_text = "$&vd"
  set inode_text = "$&inode"
  set idd_text = "$&idd"
  setplot const
  if $stale = 0
    let failed = failed + 1
  end
  let vtrim[k] = $vd_text
  if k eq 32
    let izero = $inode_text
    let idd_zero = $idd_text
  end
  if k eq 0
    let idd_neg = $idd_text
  end
  if k eq 63
    let idd_pos = $idd_text
  end
  let k = k + 1
end

* Main LSB from the end points, trim figures against LSB/16
let lsb = (vmain[3] - vmain[0])/127
let trim_lsb = lsb/16
let steps = vtrim[1,63] - vtrim[0,62]
let lsb_mv = lsb*1000
let mid_step_mv = (vmain[2] - vmain[1])*1000
let trim_step_ratio = (vtrim[63] - vtrim[0])/63/trim_lsb
let trim_range_pos_lsb = (vtrim[63] - vtrim[32])/lsb
let trim_range_neg_lsb = (vtrim[32] - vtrim[0])/lsb
let trim_min_step_ratio = vecmin(steps)/trim_lsb
let trim_max_step_ratio = vecmax(steps)/trim_lsb

* Take the two steps where bit 4's source replaces those of bits 0 to 3 (-17 to -16, 15 to 16)
let major = vector(2)
let major[0] = steps[15]
let major[1] = steps[47]
let trim_major_step_ratio = vecmin(major)/trim_lsb

let trim_zero_na = izero*1e9
let trim_supply_ua = ((idd_neg gt idd_pos)*idd_neg + (idd_neg le idd_pos)*idd_pos)*1e6
let trim_idle_na = idd_zero*1e9

* Print nothing after a failed operating point, so that every row fails for want of its figure
if failed gt 0
  echo "$&failed operating points failed to converge"
else
  echo "lsb_mv = $&lsb_mv"
  echo "mid_step_mv = $&mid_step_mv"
  echo "trim_step_ratio = $&trim_step_ratio"
  echo "trim_range_pos_lsb = $&trim_range_pos_lsb"
  echo "trim_range_neg_lsb = $&trim_range_neg_lsb"
  echo "trim_min_step_ratio = $&trim_min_step_ratio"
  echo "trim_max_step_ratio = $&trim_max_step_ratio"
  echo "trim_major_step_ratio = $&trim_major_step_ratio"
  echo "trim_zero_na = $&trim_zero_na"
  echo "trim_supply_ua = $&trim_supply_ua"
  echo "trim_idle_na = $&trim_idle_na"
end
.endc
.end
