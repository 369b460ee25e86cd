LO edges, I/Q skew and driver current

.param fclk=800e6 edge=50p
.param period={1/fclk}

* Supply the divider and the mixer core separately
vdiv vdd_div 0 {vdd}
vsup vdd 0 {vdd}

* Drive a complementary clock through 50 Ohm, width half the period less one edge
vclk clk_source 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
vclkb clkb_source 0 pulse({vdd} 0 {period/4} {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 50
rclkb clkb_source clkb 50

* Load the divider with the mixer core
xdiv clk clkb i ib q qb vdd_div 0 quad_divider
xcore i ib q qb dac_ip dac_in dac_qp dac_qn sump sumn vdd 0 mixer_core

* DAC nodes from the real DAC pair at mid-code (64) with the real bias, so that the
* commutators see the DAC common mode, R_L and the reconstruction MIM of their corner
iref 0 iref 20u
rref iref 0 1meg
xbias iref vbp vbpc vbo vbn vdd_dac 0 bias
vdac vdd_dac 0 {vdd}
vhigh code_high 0 {vdd}
* DCLK tied low: the DAC latches stay transparent and pass the held code
xdaci code_high code_high code_high code_high 0 0 0 0 0 0 0 0 dac_ip dac_in vbp vbpc vdd_dac 0 iq_dac
xdacq code_high code_high code_high code_high 0 0 0 0 0 0 0 0 dac_qp dac_qn vbp vbpc vdd_dac 0 iq_dac

* Buffer gate load on the sum nodes, estimated
csump sump 0 60f
csumn sumn 0 60f

* Turn-on replica of one commutator nfet, its source on DAC_IP and its gate ramped through the record
vrep_g rep_g 0 pwl(0 0 15n {vdd})
vrep_d rep_d dac_ip 0.05
xrep rep_d rep_g dac_ip 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18

* Start with CLK low, master transparent, Q high and I low
.ic v(xdiv.master)={vdd} v(xdiv.master_b)=0 v(xdiv.slave)=0 v(xdiv.slave_b)={vdd}

.control
set noaskquit
save v(i) v(ib) v(q) v(qb) v(clk) v(xcore.lo_i) v(xcore.lo_ib) v(xcore.lo_q) v(xcore.lo_qb) v(rep_g) vrep_d#branch vsup#branch
tran 1p 15n

let supply = maximum(v(clk))
let low = 0.1 * supply
let high = 0.9 * supply
let half = 0.5 * supply

* Take the slowest 10-90% edge of the four LO phases
let worst_rise = 0
let worst_fall = 0
foreach node xcore.lo_i xcore.lo_ib xcore.lo_q xcore.lo_qb
  let rise = 1
  let fall = 1
  meas tran rise trig v($node) val=$&low rise=3 targ v($node) val=$&high rise=3 > /dev/null
  meas tran fall trig v($node) val=$&high fall=3 targ v($node) val=$&low fall=3 > /dev/null
  if rise > worst_rise
    let worst_rise = rise
  end
  if fall > worst_fall
    let worst_fall = fall
  end
end
let rise_ps = worst_rise * 1e12
let fall_ps = worst_fall * 1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

* Compare LO_Q to LO_I crossings against a quarter LO period
* skew_ps is the worst single crossing, phase_skew_ps the mean of all four, which sets the LO fundamental
let lo_period = 2 / 800e6
let worst_skew = 0
let skew_sum = 0
foreach edge rise fall
  let in_phase = -1
  let quadrature = -1
  meas tran in_phase when v(xcore.lo_i) = half $edge=4 > /dev/null
  meas tran quadrature when v(xcore.lo_q) = half $edge=4 > /dev/null
  let spacing = in_phase - quadrature
  let skew = spacing - lo_period * floor(spacing / lo_period) - lo_period / 4
  let skew_sum = skew_sum + skew
  if abs(skew) > worst_skew
    let worst_skew = abs(skew)
  end
  let in_phase = -1
  let quadrature = -1
  meas tran in_phase when v(xcore.lo_ib) = half $edge=4 > /dev/null
  meas tran quadrature when v(xcore.lo_qb) = half $edge=4 > /dev/null
  let spacing = in_phase - quadrature
  let skew = spacing - lo_period * floor(spacing / lo_period) - lo_period / 4
  let skew_sum = skew_sum + skew
  if abs(skew) > worst_skew
    let worst_skew = abs(skew)
  end
end
* Round to 1 fs so that a matched pair reads 0
let skew_ps = floor(worst_skew * 1e15 + 0.5) / 1000
let phase_skew_ps = floor(abs(skew_sum / 4) * 1e15 + 0.5) / 1000
echo "skew_ps = $&skew_ps"
echo "phase_skew_ps = $&phase_skew_ps"

* Average the driver supply over four LO periods
meas tran driver_current avg vsup#branch from=5n to=15n > /dev/null
let lo_ma = -driver_current * 1000
echo "lo_ma = $&lo_ma"

* Keep the divider outputs, the LO at the TG gates and the replica's turn-on for the overlap measurement
set wr_singlescale
set wr_vecnames
wrdata lo_gates.dat v(i) v(ib) v(q) v(qb) v(xcore.lo_i) v(xcore.lo_ib) v(xcore.lo_q) v(xcore.lo_qb)
let rep_id = -vrep_d#branch
wrdata turn_on.dat v(rep_g) rep_id
.endc
.end
