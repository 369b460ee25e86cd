DAC operating point, full scale, pole and supply current

* Supplies, split so that each block's current can be read
vddb vddb 0 {vdd}
vddi vddi 0 {vdd}
vddq vddq 0 {vdd}

* Reference current with the SoC source's 1 MOhm
iref 0 iref 20u
rref iref 0 1meg

* Bias, with out_buffer's gate load estimated as 0.8 pF from VBO to VDD and 0.7 pF from VBN to VSS
* (current sources of 0.3 mA from VBO and sinks of 0.5 mA from VBN on each side, at L = 1)
xbias iref vbp vbpc vbo vbn vddb 0 bias
cvbo vbo vddb 0.8p
cvbn vbn 0 0.7p

* Both DACs share VBP and VBPC
xi i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 dclk ip in vbp vbpc vddi 0 iq_dac
xq q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 dclk qp qn vbp vbpc vddq 0 iq_dac

* DAC clock through 50 Ohm. It stays low until 17.5 ns, so the latches are transparent at the
* operating points and in the AC run. It then rises 2.5 ns before each code change and falls 2.5 ns
* after it, where the latches take the new code, so the tone record carries the latches' clock
* current. The wire load is as in iqmod. Without it, ngspice stopped at a falling DCLK edge after
* 120 ns with a timestep too small.
vdclk dclk_src 0 pulse(0 {vdd} 17.5n 50p 50p 4.95n 10n)
rdclk dclk_src dclk 50
cwdclk dclk 0 10f

* Sum branch stand-in: 3.3 kOhm of res_high_po (R_S plus R_on) from each DAC node to the sum
* node, which the control section sets to I_FS*R_L/2 from the open-circuit full scale
vsum sum 0 0.25
xlip ip lip 0 sky130_fd_pr__res_high_po w=5.73 l=57 mult=1 m=1
xlin in lin 0 sky130_fd_pr__res_high_po w=5.73 l=57 mult=1 m=1
xlqp qp lqp 0 sky130_fd_pr__res_high_po w=5.73 l=57 mult=1 m=1
xlqn qn lqn 0 sky130_fd_pr__res_high_po w=5.73 l=57 mult=1 m=1

* Links to the sum node, open at first for the open-circuit full scale
rkip lip sum 1e12
rkin lin sum 1e12
rkqp lqp sum 1e12
rkqn lqn sum 1e12

* AC probe current into the I DAC's OUTP, zero outside .ac
iprobe 0 ip dc 0 ac 1

* Code lines through 50 Ohm with 50 ps edges. Codes sit at I = 127 and Q = 0 for the
* operating point, then the full-scale 12.5 MHz tone (I cosine, Q sine) starts at 20 ns.
.param hi={vdd}
.func s(b) {b*hi}
vi1 di1 0 pwl(0 {s(1)} 20n {s(1)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(1)} 50n {s(1)} 50.05n {s(0)} 60n {s(0)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(1)} 80n {s(1)} 80.05n {s(1)} 90n {s(1)} 90.05n {s(1)} 100n {s(1)} 100.05n {s(1)}) r=20.05n
vi2 di2 0 pwl(0 {s(1)} 20n {s(1)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(1)} 50n {s(1)} 50.05n {s(0)} 60n {s(0)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(1)} 80n {s(1)} 80.05n {s(1)} 90n {s(1)} 90.05n {s(1)} 100n {s(1)} 100.05n {s(1)}) r=20.05n
vi3 di3 0 pwl(0 {s(1)} 20n {s(1)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(0)} 50n {s(0)} 50.05n {s(0)} 60n {s(0)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(1)} 90n {s(1)} 90.05n {s(1)} 100n {s(1)} 100.05n {s(1)}) r=20.05n
vi4 di4 0 pwl(0 {s(1)} 20n {s(1)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(0)} 50n {s(0)} 50.05n {s(0)} 60n {s(0)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(1)} 90n {s(1)} 90.05n {s(1)} 100n {s(1)} 100.05n {s(1)}) r=20.05n
vi5 di5 0 pwl(0 {s(1)} 20n {s(1)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(0)} 50n {s(0)} 50.05n {s(0)} 60n {s(0)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(1)} 90n {s(1)} 90.05n {s(1)} 100n {s(1)} 100.05n {s(1)}) r=20.05n
vi6 di6 0 pwl(0 {s(1)} 20n {s(1)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(0)} 40n {s(0)} 40.05n {s(0)} 50n {s(0)} 50.05n {s(0)} 60n {s(0)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(0)} 90n {s(0)} 90.05n {s(1)} 100n {s(1)} 100.05n {s(1)}) r=20.05n
vi7 di7 0 pwl(0 {s(1)} 20n {s(1)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(0)} 40n {s(0)} 40.05n {s(0)} 50n {s(0)} 50.05n {s(0)} 60n {s(0)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(0)} 90n {s(0)} 90.05n {s(1)} 100n {s(1)} 100.05n {s(1)}) r=20.05n
vi8 di8 0 pwl(0 {s(1)} 20n {s(1)} 20.05n {s(0)} 30n {s(0)} 30.05n {s(0)} 40n {s(0)} 40.05n {s(1)} 50n {s(1)} 50.05n {s(1)} 60n {s(1)} 60.05n {s(1)} 70n {s(1)} 70.05n {s(1)} 80n {s(1)} 80.05n {s(0)} 90n {s(0)} 90.05n {s(0)} 100n {s(0)} 100.05n {s(0)}) r=20.05n
vi9 di9 0 pwl(0 {s(1)} 20n {s(1)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(0)} 40n {s(0)} 40.05n {s(1)} 50n {s(1)} 50.05n {s(0)} 60n {s(0)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(1)} 80n {s(1)} 80.05n {s(0)} 90n {s(0)} 90.05n {s(1)} 100n {s(1)} 100.05n {s(1)}) r=20.05n
vi10 di10 0 pwl(0 {s(1)} 20n {s(1)} 20.05n {s(0)} 30n {s(0)} 30.05n {s(0)} 40n {s(0)} 40.05n {s(1)} 50n {s(1)} 50.05n {s(1)} 60n {s(1)} 60.05n {s(1)} 70n {s(1)} 70.05n {s(1)} 80n {s(1)} 80.05n {s(0)} 90n {s(0)} 90.05n {s(0)} 100n {s(0)} 100.05n {s(0)}) r=20.05n
vi11 di11 0 pwl(0 {s(1)} 20n {s(1)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(0)} 50n {s(0)} 50.05n {s(0)} 60n {s(0)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(1)} 90n {s(1)} 90.05n {s(1)} 100n {s(1)} 100.05n {s(1)}) r=20.05n
vq1 dq1 0 pwl(0 {s(0)} 20n {s(0)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(1)} 50n {s(1)} 50.05n {s(1)} 60n {s(1)} 60.05n {s(1)} 70n {s(1)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(0)} 90n {s(0)} 90.05n {s(1)} 100n {s(1)} 100.05n {s(1)}) r=20.05n
vq2 dq2 0 pwl(0 {s(0)} 20n {s(0)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(1)} 50n {s(1)} 50.05n {s(1)} 60n {s(1)} 60.05n {s(1)} 70n {s(1)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(0)} 90n {s(0)} 90.05n {s(1)} 100n {s(1)} 100.05n {s(1)}) r=20.05n
vq3 dq3 0 pwl(0 {s(0)} 20n {s(0)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(1)} 50n {s(1)} 50.05n {s(1)} 60n {s(1)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(0)} 90n {s(0)} 90.05n {s(0)} 100n {s(0)} 100.05n {s(1)}) r=20.05n
vq4 dq4 0 pwl(0 {s(0)} 20n {s(0)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(1)} 50n {s(1)} 50.05n {s(1)} 60n {s(1)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(0)} 90n {s(0)} 90.05n {s(0)} 100n {s(0)} 100.05n {s(1)}) r=20.05n
vq5 dq5 0 pwl(0 {s(0)} 20n {s(0)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(1)} 50n {s(1)} 50.05n {s(1)} 60n {s(1)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(0)} 90n {s(0)} 90.05n {s(0)} 100n {s(0)} 100.05n {s(1)}) r=20.05n
vq6 dq6 0 pwl(0 {s(0)} 20n {s(0)} 20.05n {s(0)} 30n {s(0)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(1)} 50n {s(1)} 50.05n {s(0)} 60n {s(0)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(0)} 90n {s(0)} 90.05n {s(0)} 100n {s(0)} 100.05n {s(0)}) r=20.05n
vq7 dq7 0 pwl(0 {s(0)} 20n {s(0)} 20.05n {s(0)} 30n {s(0)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(1)} 50n {s(1)} 50.05n {s(0)} 60n {s(0)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(0)} 90n {s(0)} 90.05n {s(0)} 100n {s(0)} 100.05n {s(0)}) r=20.05n
vq8 dq8 0 pwl(0 {s(0)} 20n {s(0)} 20.05n {s(0)} 30n {s(0)} 30.05n {s(0)} 40n {s(0)} 40.05n {s(0)} 50n {s(0)} 50.05n {s(0)} 60n {s(0)} 60.05n {s(1)} 70n {s(1)} 70.05n {s(1)} 80n {s(1)} 80.05n {s(1)} 90n {s(1)} 90.05n {s(1)} 100n {s(1)} 100.05n {s(0)}) r=20.05n
vq9 dq9 0 pwl(0 {s(0)} 20n {s(0)} 20.05n {s(0)} 30n {s(0)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(1)} 50n {s(1)} 50.05n {s(0)} 60n {s(0)} 60.05n {s(1)} 70n {s(1)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(0)} 90n {s(0)} 90.05n {s(1)} 100n {s(1)} 100.05n {s(0)}) r=20.05n
vq10 dq10 0 pwl(0 {s(0)} 20n {s(0)} 20.05n {s(0)} 30n {s(0)} 30.05n {s(0)} 40n {s(0)} 40.05n {s(0)} 50n {s(0)} 50.05n {s(0)} 60n {s(0)} 60.05n {s(1)} 70n {s(1)} 70.05n {s(1)} 80n {s(1)} 80.05n {s(1)} 90n {s(1)} 90.05n {s(1)} 100n {s(1)} 100.05n {s(0)}) r=20.05n
vq11 dq11 0 pwl(0 {s(0)} 20n {s(0)} 20.05n {s(1)} 30n {s(1)} 30.05n {s(1)} 40n {s(1)} 40.05n {s(1)} 50n {s(1)} 50.05n {s(1)} 60n {s(1)} 60.05n {s(0)} 70n {s(0)} 70.05n {s(0)} 80n {s(0)} 80.05n {s(0)} 90n {s(0)} 90.05n {s(0)} 100n {s(0)} 100.05n {s(1)}) r=20.05n
ri1 di1 i1 50
ri2 di2 i2 50
ri3 di3 i3 50
ri4 di4 i4 50
ri5 di5 i5 50
ri6 di6 i6 50
ri7 di7 i7 50
ri8 di8 i8 50
ri9 di9 i9 50
ri10 di10 i10 50
ri11 di11 i11 50
rq1 dq1 q1 50
rq2 dq2 q2 50
rq3 dq3 q3 50
rq4 dq4 q4 50
rq5 dq5 q5 50
rq6 dq6 q6 50
rq7 dq7 q7 50
rq8 dq8 q8 50
rq9 dq9 q9 50
rq10 dq10 q10 50
rq11 dq11 q11 50

.control
set cells = ( u1 u2 u3 u4 u5 u6 u7 b0 b1 b2 b3 )

* Take the open-circuit full scale at codes 127 and 0. Each DAC then drives its whole I_FS into one
* R_L, so the full-scale node is I_FS*R_L with the DAC's own load resistor at this corner.
op
let vfs127_mv = (v(ip) - v(in))*1000
let vfs0_mv = (v(qp) - v(qn))*1000
let ifs_rl_mv = (v(ip) + v(qn))*500
echo "vfs127_mv = $&vfs127_mv"
echo "vfs0_mv = $&vfs0_mv"
echo "ifs_rl_mv = $&ifs_rl_mv"

* Set the sum node to I_FS*R_L/2, where the running commutators hold it, and close the links
let vsum_v = ifs_rl_mv/2000
set vsum_text = "$&vsum_v"
alter vsum dc = $vsum_text
alter rkip = 1m
alter rkin = 1m
alter rkqp = 1m
alter rkqn = 1m

* Report the loaded operating point at I = 127, Q = 0
op
let vsum_mv = v(sum)*1000
echo "vsum_mv = $&vsum_mv"
let src_min = 10
let casc_min = 10
foreach dac xi xq
  foreach c $cells
    let vsd = abs(@m.{$dac}.xms{$c}.msky130_fd_pr__pfet_01v8[vds])
    let vsat = abs(@m.{$dac}.xms{$c}.msky130_fd_pr__pfet_01v8[vdsat])
    if vsd - vsat < src_min
      let src_min = vsd - vsat
    end
    let vsd = abs(@m.{$dac}.xmc{$c}.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vsat = abs(@m.{$dac}.xmc{$c}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if vsd - vsat < casc_min
      let casc_min = vsd - vsat
    end
  end
end
let src_margin_mv = src_min*1000
let casc_margin_mv = casc_min*1000
let ifs_ua = -i(vddi)*1e6
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vloaded_mv = (v(ip) - v(in))*1000
let vtop_mv = v(ip)*1000
echo "src_margin_mv = $&src_margin_mv"
echo "casc_margin_mv = $&casc_margin_mv"
echo "ifs_ua = $&ifs_ua"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vfs_loaded_mv = $&vloaded_mv"
echo "vtop_loaded_mv = $&vtop_mv"

* Find the reconstruction pole at the loaded I DAC OUTP
ac dec 200 1meg 10g
let mag = abs(v(ip))
let lim = mag[0]/sqrt(2)
meas ac fpole when vm(ip)=$&lim fall=1
let pole_mhz = fpole/1e6
echo "pole_mhz = $&pole_mhz"

* Average both DACs' supply current over one tone period
save i(vddi) i(vddq) i(vddb)
tran 20p 180n
let idd_dac = -i(vddi) - i(vddq)
let idd_bias = -i(vddb)
meas tran idac avg idd_dac from=100n to=180n
meas tran ibias avg idd_bias from=100n to=180n
let idac_ma = idac*1000
let ibias_ma = ibias*1000
echo "idac_ma = $&idac_ma"
echo "ibias_ma = $&ibias_ma"
.endc
.end
