Carrier sense input load at 400 MHz

* The detector enabled in auto-zero with the LO held on the direct phase, its inputs on the output's
* common mode from ideal sources, and the imaginary part of the input current at 400 MHz read as a
* capacitance. This is the replica that the carrier_sense bench once held beside its detector; in a
* deck of its own it leaves that bench's transients without a second detector whose static nodes
* could stop a run.
.option bypass=0

* The replica's input level and the sum node's common mode, as in the carrier_sense bench
.param load_cm=0.84 sum_cm=0.25

vdd vdd 0 {vdd}

* Bias and output buffer into the PA-driver input, for the output's common mode
iref 0 IREF 20u
rref IREF 0 1meg
xbias IREF VBP VBPC VBO VBN vdd 0 bias
xbuf SUMP SUMN OUTP OUTN VBO VBN vdd 0 out_buffer
cwvbo VBO 0 10f
cwvbn VBN 0 10f
cloadp OUTP 0 0.5p
cloadn OUTN 0 0.5p
vsump SUMP 0 {sum_cm}
vsumn SUMN 0 {sum_cm}

* Replica: enabled, LO held on the direct phase, inputs at the output's common mode
vloadp load_p 0 dc {load_cm} ac 1
vloadn load_n 0 dc {load_cm}
xload load_p load_n vdd 0 vdd 0 vdd 0 vdd 0 load_deci load_decq VBN vdd 0 carrier_sense
cdeci load_deci 0 5f
cdecq load_decq 0 5f

.control
set noaskquit
let w0 = 2*pi*400e6
op
let out_cm = (v(outp) + v(outn))/2
echo "out_cm_v = $&out_cm"
set cm_text = "$&out_cm"
alterparam load_cm = $cm_text
reset
ac lin 1 400e6 400e6
let sense_load_ff = 1e15*imag(-i(vloadp))/w0
echo "sense_load_ff = $&sense_load_ff"
.endc
.end
