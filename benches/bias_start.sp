Bias start-up from a 5 ns supply ramp

* Supply ramps from 0 to {vdd} in 5 ns
vdd vdd 0 pwl(0 0 5n {vdd})

* Reference current with the SoC source's 1 MOhm
iref 0 iref 20u
rref iref 0 1meg

* Bias, with out_buffer's gate load estimated as 0.8 pF from VBO to VDD and 0.7 pF from VBN to VSS
* (current sources of 0.3 mA from VBO and sinks of 0.5 mA from VBN on each side, at L = 1)
xbias iref vbp vbpc vbo vbn vdd 0 bias
cvbo vbo vdd 0.8p
cvbn vbn 0 0.7p

* Both DACs load VBP and VBPC, codes held at 64 through 50 Ohm
xi hi hi hi hi lo lo lo lo lo lo lo ip in vbp vbpc vdd 0 iq_dac
xq hi hi hi hi lo lo lo lo lo lo lo qp qn vbp vbpc vdd 0 iq_dac
rhi vdd hi 50
rlo lo 0 50

* Sum-branch stand-in of 3.3 kOhm to a 0.2 V node
vsum sum 0 0.2
xlip ip sum 0 sky130_fd_pr__res_high_po w=5.73 l=57 mult=1 m=1
xlin in sum 0 sky130_fd_pr__res_high_po w=5.73 l=57 mult=1 m=1
xlqp qp sum 0 sky130_fd_pr__res_high_po w=5.73 l=57 mult=1 m=1
xlqn qn sum 0 sky130_fd_pr__res_high_po w=5.73 l=57 mult=1 m=1

.control
save v(vbp) v(vbpc) v(vbo) v(vbn) v(iref)
tran 20p 300n 0 100p

* Settling time after the ramp ends, to within 1 mV of the value at 300 ns
foreach line vbp vbpc vbo vbn
  let final = v({$line})[length(v({$line}))-1]
  let err = abs(v({$line}) - final)
  meas tran tlast when err=1e-3 cross=last
  let settle = (tlast - 5n)*1e9
  echo "settle_{$line}_ns = $&settle"
  echo "final_{$line}_v = $&final"
end
.endc
.end
