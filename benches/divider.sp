Quadrature divider toggling, phase and supply current

.param fclk=1.2e9 edge=50p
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

* Stand in for the DAC nodes with 1 kOhm and 1.5 pF to the 0.2 V common mode
vcm cm 0 0.2
xrip dac_ip cm 0 sky130_fd_pr__res_high_po W=5.73 L=16.35
xrin dac_in cm 0 sky130_fd_pr__res_high_po W=5.73 L=16.35
xrqp dac_qp cm 0 sky130_fd_pr__res_high_po W=5.73 L=16.35
xrqn dac_qn cm 0 sky130_fd_pr__res_high_po W=5.73 L=16.35
xcip dac_ip cm sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
xcin dac_in cm sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
xcqp dac_qp cm sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
xcqn dac_qn cm sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4

* Add the buffer input estimate
csump sump 0 5f
csumn sumn 0 5f

* Start with CLK low, master transparent, Q high and I low
.ic v(xdiv.master)={vdd} v(xdiv.master_b)=0 v(xdiv.slave)=0 v(xdiv.slave_b)={vdd}

.control
set noaskquit
save v(clk) v(i) v(ib) v(q) v(qb) v(xcore.lo_i) v(xcore.lo_q) vdiv#branch

* Toggle at 1.2 GHz and check every output period and swing
tran 2p 12n
let supply = maximum(v(clk))
let half = 0.5 * supply
let output_period = 2 / 1.2e9
let toggles = 1
foreach node i ib q qb xcore.lo_i xcore.lo_q
  let first_rise = -1
  let last_rise = -1
  meas tran first_rise when v($node) = half rise=2 > /dev/null
  meas tran last_rise when v($node) = half rise=6 > /dev/null
  meas tran top max v($node) from=4n to=12n > /dev/null
  meas tran bottom min v($node) from=4n to=12n > /dev/null
  let error = abs((last_rise - first_rise) / 4 / output_period - 1)
  if error > 0.01
    let toggles = 0
  end
  if top < 0.9 * supply
    let toggles = 0
  end
  if bottom > 0.1 * supply
    let toggles = 0
  end
end
echo "toggles_ok = $&toggles"

* Check that the .ic state starts cleanly, I rising on the first CLK rise and Q falling on the first CLK fall
let clock_period = 1 / 1.2e9
let start = 1
let first_clk_rise = -1
let first_clk_fall = -1
let first_i_rise = -1
let first_q_fall = -1
meas tran first_clk_rise when v(clk) = half rise=1 > /dev/null
meas tran first_clk_fall when v(clk) = half fall=1 > /dev/null
meas tran first_i_rise when v(i) = half rise=1 > /dev/null
meas tran first_q_fall when v(q) = half fall=1 > /dev/null
meas tran q_before min v(q) from=0 to=$&first_clk_fall > /dev/null
meas tran i_before max v(i) from=0 to=$&first_clk_rise > /dev/null
let i_delay = first_i_rise - first_clk_rise
let q_delay = first_q_fall - first_clk_fall
if i_delay < 0 | i_delay > clock_period / 2 | q_delay < 0 | q_delay > clock_period / 2
  let start = 0
end
if q_before < 0.9 * supply | i_before > 0.1 * supply
  let start = 0
end
echo "start_ok = $&start"

* Find the I-to-Q phase from the differential zero crossings
if toggles = 1
  let idiff = v(i) - v(ib)
  let qdiff = v(q) - v(qb)
  meas tran i_rise when idiff = 0 rise=4 > /dev/null
  meas tran q_rise when qdiff = 0 rise=4 > /dev/null
  meas tran i_fall when idiff = 0 fall=4 > /dev/null
  meas tran q_fall when qdiff = 0 fall=4 > /dev/null
  let rise_phase = (i_rise - q_rise) / output_period * 360
  let fall_phase = (i_fall - q_fall) / output_period * 360
  let rise_phase = rise_phase - 360 * floor(rise_phase / 360)
  let fall_phase = fall_phase - 360 * floor(fall_phase / 360)
  let phase = (rise_phase + fall_phase) / 2
  echo "phase_deg = $&phase"
else
  echo "divider does not toggle, phase not measured"
end

* Check the clock duty cycle at the divider input
meas tran clk_rise when v(clk) = half rise=4 > /dev/null
meas tran clk_fall when v(clk) = half fall=4 > /dev/null
let duty = (clk_fall - clk_rise) * 1.2e9 * 100
echo "clock_duty_pct = $&duty"

* Run again at 800 MHz for the divider supply current
alterparam fclk = 800e6
reset
tran 2p 15n
meas tran divider_current avg vdiv#branch from=5n to=15n > /dev/null
let divider_ma = -divider_current * 1000
echo "divider_ma = $&divider_ma"
.endc
.end
