Bias start-up from a 5 ns supply ramp

* Supply ramps from 0 to {vdd} in 5 ns
vdd vdd 0 pwl(0 0 5n {vdd})

* Bias takes its supply through a sense source
vsense vdd vddb 0

* Reference current with the SoC source's 1 MOhm
iref 0 iref 20u
rref iref 0 1meg

xbias iref vbp vbpc vbo vbn vddb 0 bias

* Both DACs load VBP and VBPC, codes held at 64 through 50 Ohm, DCLK held low (latches transparent)
xi hi hi hi hi lo lo lo lo lo lo lo lo ip in vbp vbpc vdd 0 iq_dac
xq hi hi hi hi lo lo lo lo lo lo lo lo qp qn vbp vbpc vdd 0 iq_dac
rhi vdd hi 50
rlo lo 0 50

* Sum-branch stand-in of 3.3 kOhm to a 0.2 V node
vsum sum 0 0.2
xlip ip sum 0 sky130_fd_pr__res_high_po w=5.73 l=57 mult=1 m=1
xlin in sum 0 sky130_fd_pr__res_high_po w=5.73 l=57 mult=1 m=1
xlqp qp sum 0 sky130_fd_pr__res_high_po w=5.73 l=57 mult=1 m=1
xlqn qn sum 0 sky130_fd_pr__res_high_po w=5.73 l=57 mult=1 m=1

* Output buffer loads VBO and VBN, inputs held at the sum-node common mode through its source resistance
vcm cm 0 0.2
rinp cm inp 1.7k
rinn cm inn 1.7k
xbuf inp inn outp outn vbo vbn vdd 0 out_buffer
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
save v(vdd) v(vbp) v(vbpc) v(vbo) v(vbn) i(vsense)
tran 20p 300n 0 100p

* Time zero is where the ramp reaches 1.62 V
meas tran tref when v(vdd)=1.62 cross=1

* Supply current of the bias alone, over the last 50 ns
meas tran isup avg i(vsense) from=250n to=300n
let ibias = isup * 1e3
echo "ibias_ma = $&ibias"

* Settling to within 1 mV of the value at 300 ns, plain (the held codes leave no ripple)
foreach line vbp vbpc vbo vbn
  let final = v({$line})[length(v({$line}))-1]
  let err = abs(v({$line}) - final)
  let tlast = -1
  meas tran tlast when err=1e-3 cross=last
  if tlast > 0
    let settle = (tlast - tref)*1e9
    echo "settle_{$line}_ns = $&settle"
  else
    echo "measure failed: {$line} never crosses the 1 mV band"
  end
  echo "final_{$line}_v = $&final"
end
.endc
.end
