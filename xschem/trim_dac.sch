v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim DAC} 0 -700 0 0 0.6 0.6 {}
T {Signed current into OUTP or OUTN of one iq_dac, 0.5 uA a unit. A main code step moves 4 uA from one node to the other and a trim unit feeds one node only, so one trim code is LSB/16 of the differential output.} 0 -640 0 0 0.3 0.3 {}
T {Bit k is a single source device of 2^k fingers, each 0.42 wide and 3.8 long, so a unit carries 1/8 of the main unit's current (0.95 to 1.11 of that over the corners) and each binary weight has one mismatch draw. The small gate keeps the load on VBP low, because VBP must settle within 50 ns of power-up.} 0 -600 0 0 0.3 0.3 {}
T {A positive code steers the units of each set bit into OUTP. A negative code -32 + m steers the units of each clear bit of m and the extra unit into OUTN.} 0 -560 0 0 0.3 0.3 {}
T {An off group has both switches off and needs no enable. Its source and cascode then carry no current and hold the cascode drain at VDD, so no node floats and a group that turns on only empties its nodes into the output. The switches are regular Vt because lvt switches leak about 9 uA at V_GS = 0 at ff_hot.} 0 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -200 0 0 {name=p1 lab=T0}
C {devices/ipin.sym} -600 -170 0 0 {name=p2 lab=T1}
C {devices/ipin.sym} -600 -140 0 0 {name=p3 lab=T2}
C {devices/ipin.sym} -600 -110 0 0 {name=p4 lab=T3}
C {devices/ipin.sym} -600 -80 0 0 {name=p5 lab=T4}
C {devices/ipin.sym} -600 -50 0 0 {name=p6 lab=T5}
C {devices/opin.sym} -600 -20 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -600 10 0 0 {name=p8 lab=OUTN}
C {devices/ipin.sym} -600 40 0 0 {name=p9 lab=VBP}
C {devices/ipin.sym} -600 70 0 0 {name=p10 lab=VBPC}
C {devices/iopin.sym} -600 100 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -600 130 0 0 {name=p12 lab=VSS}
T {Sign} -400 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 400 0 0 {name=MSBP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 430 0 0 {name=l1 lab=sb}
C {devices/lab_pin.sym} -420 400 0 0 {name=l2 lab=T5}
C {devices/lab_pin.sym} -380 370 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -380 400 0 0 {name=l4 lab=VDD}
T {minimum, static} -360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 600 0 0 {name=MSBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 570 0 0 {name=l5 lab=sb}
C {devices/lab_pin.sym} -420 600 0 0 {name=l6 lab=T5}
C {devices/lab_pin.sym} -380 630 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -380 600 0 0 {name=l8 lab=VSS}
T {minimum, static} -360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 800 0 0 {name=MSP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 830 0 0 {name=l9 lab=s}
C {devices/lab_pin.sym} -420 800 0 0 {name=l10 lab=sb}
C {devices/lab_pin.sym} -380 770 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -380 800 0 0 {name=l12 lab=VDD}
T {minimum, static} -360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1000 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 970 0 0 {name=l13 lab=s}
C {devices/lab_pin.sym} -420 1000 0 0 {name=l14 lab=sb}
C {devices/lab_pin.sym} -380 1030 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -380 1000 0 0 {name=l16 lab=VSS}
T {minimum, static} -360 1040 0 0 0.2 0.2 {}
T {Group B0, 1 unit, on T0} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MIB0P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l17 lab=tb_B0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=T0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 lab=VDD}
T {minimum, static} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MIB0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l21 lab=tb_B0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=T0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l24 lab=VSS}
T {minimum, static} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MGPB0PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l25 lab=gp_B0}
C {devices/lab_pin.sym} 180 400 0 0 {name=l26 lab=sb}
C {devices/lab_pin.sym} 220 370 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 220 400 0 0 {name=l28 lab=VDD}
T {minimum, static} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MGPB0PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l29 lab=gp_B0}
C {devices/lab_pin.sym} 380 400 0 0 {name=l30 lab=T0}
C {devices/lab_pin.sym} 420 370 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 420 400 0 0 {name=l32 lab=VDD}
T {minimum, static} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MGPB0NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l33 lab=gp_B0}
C {devices/lab_pin.sym} 180 600 0 0 {name=l34 lab=sb}
C {devices/lab_pin.sym} 220 630 0 0 {name=l35 lab=xp_B0}
C {devices/lab_pin.sym} 220 600 0 0 {name=l36 lab=VSS}
T {minimum, static} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MGPB0NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l37 lab=xp_B0}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 lab=T0}
C {devices/lab_pin.sym} 420 630 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l40 lab=VSS}
T {minimum, static} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MGNB0PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 0 {name=l41 lab=gn_B0}
C {devices/lab_pin.sym} 580 400 0 0 {name=l42 lab=s}
C {devices/lab_pin.sym} 620 370 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 620 400 0 0 {name=l44 lab=VDD}
T {minimum, static} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MGNB0PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l45 lab=gn_B0}
C {devices/lab_pin.sym} 780 400 0 0 {name=l46 lab=tb_B0}
C {devices/lab_pin.sym} 820 370 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 820 400 0 0 {name=l48 lab=VDD}
T {minimum, static} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MGNB0NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l49 lab=gn_B0}
C {devices/lab_pin.sym} 580 600 0 0 {name=l50 lab=s}
C {devices/lab_pin.sym} 620 630 0 0 {name=l51 lab=xn_B0}
C {devices/lab_pin.sym} 620 600 0 0 {name=l52 lab=VSS}
T {minimum, static} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MGNB0NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l53 lab=xn_B0}
C {devices/lab_pin.sym} 780 600 0 0 {name=l54 lab=tb_B0}
C {devices/lab_pin.sym} 820 630 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l56 lab=VSS}
T {minimum, static} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MSB0 L=3.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l57 lab=q_B0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 20 770 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l60 lab=VDD}
T {1/8 of the main unit at 0.42 wide and 3.8 long, a small gate on VBP} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MCB0 L=1.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l61 lab=c_B0}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l62 lab=VBPC}
C {devices/lab_pin.sym} 20 970 0 0 {name=l63 lab=q_B0}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l64 lab=VDD}
T {lvt, 1/8 of the main cascode's W/L a unit} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPB0 L=0.35 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l65 lab=OUTP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 lab=gp_B0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l67 lab=c_B0}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l68 lab=VDD}
T {regular Vt, pA off at V_GS = 0} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MNB0 L=0.35 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l69 lab=OUTN}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l70 lab=gn_B0}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l71 lab=c_B0}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l72 lab=VDD}
T {matches the OUTP switch} 340 1240 0 0 0.2 0.2 {}
T {Group B1, 2 units, on T1} 1200 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MIB1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l73 lab=tb_B1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l74 lab=T1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l76 lab=VDD}
T {minimum, static} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MIB1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l77 lab=tb_B1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=T1}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l80 lab=VSS}
T {minimum, static} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MGPB1PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l81 lab=gp_B1}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l82 lab=sb}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l84 lab=VDD}
T {minimum, static} 1440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MGPB1PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l85 lab=gp_B1}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l86 lab=T1}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l88 lab=VDD}
T {minimum, static} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MGPB1NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l89 lab=gp_B1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l90 lab=sb}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l91 lab=xp_B1}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l92 lab=VSS}
T {minimum, static} 1440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MGPB1NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l93 lab=xp_B1}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l94 lab=T1}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l96 lab=VSS}
T {minimum, static} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MGNB1PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l97 lab=gn_B1}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l98 lab=s}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l100 lab=VDD}
T {minimum, static} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MGNB1PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l101 lab=gn_B1}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l102 lab=tb_B1}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l104 lab=VDD}
T {minimum, static} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MGNB1NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l105 lab=gn_B1}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l106 lab=s}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l107 lab=xn_B1}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l108 lab=VSS}
T {minimum, static} 1840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MGNB1NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l109 lab=xn_B1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l110 lab=tb_B1}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l112 lab=VSS}
T {minimum, static} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MSB1 L=3.8 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l113 lab=q_B1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l114 lab=VBP}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l116 lab=VDD}
T {1/8 of the main unit at 0.42 wide and 3.8 long, a small gate on VBP, 2 fingers} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MCB1 L=1.25 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l117 lab=c_B1}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l118 lab=VBPC}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l119 lab=q_B1}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l120 lab=VDD}
T {lvt, 1/8 of the main cascode's W/L a unit} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPB1 L=0.35 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l121 lab=OUTP}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l122 lab=gp_B1}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l123 lab=c_B1}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l124 lab=VDD}
T {regular Vt, pA off at V_GS = 0} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MNB1 L=0.35 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l125 lab=OUTN}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l126 lab=gn_B1}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l127 lab=c_B1}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l128 lab=VDD}
T {matches the OUTP switch} 1540 1240 0 0 0.2 0.2 {}
T {Group B2, 4 units, on T2} 2400 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MIB2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l129 lab=tb_B2}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l130 lab=T2}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l132 lab=VDD}
T {minimum, static} 2440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MIB2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l133 lab=tb_B2}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l134 lab=T2}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l136 lab=VSS}
T {minimum, static} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 400 0 0 {name=MGPB2PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l137 lab=gp_B2}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l138 lab=sb}
C {devices/lab_pin.sym} 2620 370 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l140 lab=VDD}
T {minimum, static} 2640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MGPB2PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l141 lab=gp_B2}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l142 lab=T2}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l144 lab=VDD}
T {minimum, static} 2840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MGPB2NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l145 lab=gp_B2}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l146 lab=sb}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l147 lab=xp_B2}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l148 lab=VSS}
T {minimum, static} 2640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MGPB2NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l149 lab=xp_B2}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l150 lab=T2}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l152 lab=VSS}
T {minimum, static} 2840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MGNB2PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l153 lab=gn_B2}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l154 lab=s}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l156 lab=VDD}
T {minimum, static} 3040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=MGNB2PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l157 lab=gn_B2}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l158 lab=tb_B2}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l160 lab=VDD}
T {minimum, static} 3240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MGNB2NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l161 lab=gn_B2}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l162 lab=s}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l163 lab=xn_B2}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l164 lab=VSS}
T {minimum, static} 3040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MGNB2NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l165 lab=xn_B2}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l166 lab=tb_B2}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l168 lab=VSS}
T {minimum, static} 3240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=MSB2 L=3.8 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l169 lab=q_B2}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l170 lab=VBP}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l172 lab=VDD}
T {1/8 of the main unit at 0.42 wide and 3.8 long, a small gate on VBP, 4 fingers} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1000 0 0 {name=MCB2 L=1.25 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l173 lab=c_B2}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l174 lab=VBPC}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l175 lab=q_B2}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l176 lab=VDD}
T {lvt, 1/8 of the main cascode's W/L a unit} 2440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MPB2 L=0.35 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l177 lab=OUTP}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l178 lab=gp_B2}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l179 lab=c_B2}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l180 lab=VDD}
T {regular Vt, pA off at V_GS = 0} 2440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1200 0 0 {name=MNB2 L=0.35 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1230 0 0 {name=l181 lab=OUTN}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l182 lab=gn_B2}
C {devices/lab_pin.sym} 2720 1170 0 0 {name=l183 lab=c_B2}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l184 lab=VDD}
T {matches the OUTP switch} 2740 1240 0 0 0.2 0.2 {}
T {Group B3, 8 units, on T3} 3600 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 400 0 0 {name=MIB3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 430 0 0 {name=l185 lab=tb_B3}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l186 lab=T3}
C {devices/lab_pin.sym} 3620 370 0 0 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 3620 400 0 0 {name=l188 lab=VDD}
T {minimum, static} 3640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MIB3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l189 lab=tb_B3}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l190 lab=T3}
C {devices/lab_pin.sym} 3620 630 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l192 lab=VSS}
T {minimum, static} 3640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 400 0 0 {name=MGPB3PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 430 0 0 {name=l193 lab=gp_B3}
C {devices/lab_pin.sym} 3780 400 0 0 {name=l194 lab=sb}
C {devices/lab_pin.sym} 3820 370 0 0 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 3820 400 0 0 {name=l196 lab=VDD}
T {minimum, static} 3840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=MGPB3PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 430 0 0 {name=l197 lab=gp_B3}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l198 lab=T3}
C {devices/lab_pin.sym} 4020 370 0 0 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 4020 400 0 0 {name=l200 lab=VDD}
T {minimum, static} 4040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 600 0 0 {name=MGPB3NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 570 0 0 {name=l201 lab=gp_B3}
C {devices/lab_pin.sym} 3780 600 0 0 {name=l202 lab=sb}
C {devices/lab_pin.sym} 3820 630 0 0 {name=l203 lab=xp_B3}
C {devices/lab_pin.sym} 3820 600 0 0 {name=l204 lab=VSS}
T {minimum, static} 3840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=MGPB3NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 570 0 0 {name=l205 lab=xp_B3}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l206 lab=T3}
C {devices/lab_pin.sym} 4020 630 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 4020 600 0 0 {name=l208 lab=VSS}
T {minimum, static} 4040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 400 0 0 {name=MGNB3PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 430 0 0 {name=l209 lab=gn_B3}
C {devices/lab_pin.sym} 4180 400 0 0 {name=l210 lab=s}
C {devices/lab_pin.sym} 4220 370 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 4220 400 0 0 {name=l212 lab=VDD}
T {minimum, static} 4240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 400 0 0 {name=MGNB3PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 430 0 0 {name=l213 lab=gn_B3}
C {devices/lab_pin.sym} 4380 400 0 0 {name=l214 lab=tb_B3}
C {devices/lab_pin.sym} 4420 370 0 0 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 4420 400 0 0 {name=l216 lab=VDD}
T {minimum, static} 4440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 600 0 0 {name=MGNB3NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 570 0 0 {name=l217 lab=gn_B3}
C {devices/lab_pin.sym} 4180 600 0 0 {name=l218 lab=s}
C {devices/lab_pin.sym} 4220 630 0 0 {name=l219 lab=xn_B3}
C {devices/lab_pin.sym} 4220 600 0 0 {name=l220 lab=VSS}
T {minimum, static} 4240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=MGNB3NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 570 0 0 {name=l221 lab=xn_B3}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l222 lab=tb_B3}
C {devices/lab_pin.sym} 4420 630 0 0 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 4420 600 0 0 {name=l224 lab=VSS}
T {minimum, static} 4440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 800 0 0 {name=MSB3 L=3.8 W=3.36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 830 0 0 {name=l225 lab=q_B3}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l226 lab=VBP}
C {devices/lab_pin.sym} 3620 770 0 0 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 3620 800 0 0 {name=l228 lab=VDD}
T {1/8 of the main unit at 0.42 wide and 3.8 long, a small gate on VBP, 8 fingers} 3640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1000 0 0 {name=MCB3 L=1.25 W=3.36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 1030 0 0 {name=l229 lab=c_B3}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l230 lab=VBPC}
C {devices/lab_pin.sym} 3620 970 0 0 {name=l231 lab=q_B3}
C {devices/lab_pin.sym} 3620 1000 0 0 {name=l232 lab=VDD}
T {lvt, 1/8 of the main cascode's W/L a unit} 3640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1200 0 0 {name=MPB3 L=0.35 W=5.2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1230 0 0 {name=l233 lab=OUTP}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l234 lab=gp_B3}
C {devices/lab_pin.sym} 3620 1170 0 0 {name=l235 lab=c_B3}
C {devices/lab_pin.sym} 3620 1200 0 0 {name=l236 lab=VDD}
T {regular Vt, pA off at V_GS = 0} 3640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 1200 0 0 {name=MNB3 L=0.35 W=5.2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 1230 0 0 {name=l237 lab=OUTN}
C {devices/lab_pin.sym} 3880 1200 0 0 {name=l238 lab=gn_B3}
C {devices/lab_pin.sym} 3920 1170 0 0 {name=l239 lab=c_B3}
C {devices/lab_pin.sym} 3920 1200 0 0 {name=l240 lab=VDD}
T {matches the OUTP switch} 3940 1240 0 0 0.2 0.2 {}
T {Group B4, 16 units, on T4} 4800 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 400 0 0 {name=MIB4P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 430 0 0 {name=l241 lab=tb_B4}
C {devices/lab_pin.sym} 4780 400 0 0 {name=l242 lab=T4}
C {devices/lab_pin.sym} 4820 370 0 0 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 4820 400 0 0 {name=l244 lab=VDD}
T {minimum, static} 4840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 600 0 0 {name=MIB4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 570 0 0 {name=l245 lab=tb_B4}
C {devices/lab_pin.sym} 4780 600 0 0 {name=l246 lab=T4}
C {devices/lab_pin.sym} 4820 630 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 4820 600 0 0 {name=l248 lab=VSS}
T {minimum, static} 4840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 400 0 0 {name=MGPB4PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 430 0 0 {name=l249 lab=gp_B4}
C {devices/lab_pin.sym} 4980 400 0 0 {name=l250 lab=sb}
C {devices/lab_pin.sym} 5020 370 0 0 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 5020 400 0 0 {name=l252 lab=VDD}
T {minimum, static} 5040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 400 0 0 {name=MGPB4PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 430 0 0 {name=l253 lab=gp_B4}
C {devices/lab_pin.sym} 5180 400 0 0 {name=l254 lab=T4}
C {devices/lab_pin.sym} 5220 370 0 0 {name=l255 lab=VDD}
C {devices/lab_pin.sym} 5220 400 0 0 {name=l256 lab=VDD}
T {minimum, static} 5240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 600 0 0 {name=MGPB4NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 570 0 0 {name=l257 lab=gp_B4}
C {devices/lab_pin.sym} 4980 600 0 0 {name=l258 lab=sb}
C {devices/lab_pin.sym} 5020 630 0 0 {name=l259 lab=xp_B4}
C {devices/lab_pin.sym} 5020 600 0 0 {name=l260 lab=VSS}
T {minimum, static} 5040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 600 0 0 {name=MGPB4NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 570 0 0 {name=l261 lab=xp_B4}
C {devices/lab_pin.sym} 5180 600 0 0 {name=l262 lab=T4}
C {devices/lab_pin.sym} 5220 630 0 0 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 5220 600 0 0 {name=l264 lab=VSS}
T {minimum, static} 5240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 400 0 0 {name=MGNB4PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 430 0 0 {name=l265 lab=gn_B4}
C {devices/lab_pin.sym} 5380 400 0 0 {name=l266 lab=s}
C {devices/lab_pin.sym} 5420 370 0 0 {name=l267 lab=VDD}
C {devices/lab_pin.sym} 5420 400 0 0 {name=l268 lab=VDD}
T {minimum, static} 5440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 400 0 0 {name=MGNB4PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 430 0 0 {name=l269 lab=gn_B4}
C {devices/lab_pin.sym} 5580 400 0 0 {name=l270 lab=tb_B4}
C {devices/lab_pin.sym} 5620 370 0 0 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 5620 400 0 0 {name=l272 lab=VDD}
T {minimum, static} 5640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 600 0 0 {name=MGNB4NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 570 0 0 {name=l273 lab=gn_B4}
C {devices/lab_pin.sym} 5380 600 0 0 {name=l274 lab=s}
C {devices/lab_pin.sym} 5420 630 0 0 {name=l275 lab=xn_B4}
C {devices/lab_pin.sym} 5420 600 0 0 {name=l276 lab=VSS}
T {minimum, static} 5440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 600 0 0 {name=MGNB4NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 570 0 0 {name=l277 lab=xn_B4}
C {devices/lab_pin.sym} 5580 600 0 0 {name=l278 lab=tb_B4}
C {devices/lab_pin.sym} 5620 630 0 0 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 5620 600 0 0 {name=l280 lab=VSS}
T {minimum, static} 5640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 800 0 0 {name=MSB4 L=3.8 W=6.72 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 830 0 0 {name=l281 lab=q_B4}
C {devices/lab_pin.sym} 4780 800 0 0 {name=l282 lab=VBP}
C {devices/lab_pin.sym} 4820 770 0 0 {name=l283 lab=VDD}
C {devices/lab_pin.sym} 4820 800 0 0 {name=l284 lab=VDD}
T {1/8 of the main unit at 0.42 wide and 3.8 long, a small gate on VBP, 16 fingers} 4840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 1000 0 0 {name=MCB4 L=1.25 W=6.72 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 1030 0 0 {name=l285 lab=c_B4}
C {devices/lab_pin.sym} 4780 1000 0 0 {name=l286 lab=VBPC}
C {devices/lab_pin.sym} 4820 970 0 0 {name=l287 lab=q_B4}
C {devices/lab_pin.sym} 4820 1000 0 0 {name=l288 lab=VDD}
T {lvt, 1/8 of the main cascode's W/L a unit} 4840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1200 0 0 {name=MPB4 L=0.35 W=10.4 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 1230 0 0 {name=l289 lab=OUTP}
C {devices/lab_pin.sym} 4780 1200 0 0 {name=l290 lab=gp_B4}
C {devices/lab_pin.sym} 4820 1170 0 0 {name=l291 lab=c_B4}
C {devices/lab_pin.sym} 4820 1200 0 0 {name=l292 lab=VDD}
T {regular Vt, pA off at V_GS = 0} 4840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 1200 0 0 {name=MNB4 L=0.35 W=10.4 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 1230 0 0 {name=l293 lab=OUTN}
C {devices/lab_pin.sym} 5080 1200 0 0 {name=l294 lab=gn_B4}
C {devices/lab_pin.sym} 5120 1170 0 0 {name=l295 lab=c_B4}
C {devices/lab_pin.sym} 5120 1200 0 0 {name=l296 lab=VDD}
T {matches the OUTP switch} 5140 1240 0 0 0.2 0.2 {}
T {Extra unit, on for a negative code} 6000 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 800 0 0 {name=MSX L=3.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 830 0 0 {name=l297 lab=q_X}
C {devices/lab_pin.sym} 5980 800 0 0 {name=l298 lab=VBP}
C {devices/lab_pin.sym} 6020 770 0 0 {name=l299 lab=VDD}
C {devices/lab_pin.sym} 6020 800 0 0 {name=l300 lab=VDD}
T {1/8 of the main unit at 0.42 wide and 3.8 long, a small gate on VBP} 6040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 1000 0 0 {name=MCX L=1.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6020 1030 0 0 {name=l301 lab=c_X}
C {devices/lab_pin.sym} 5980 1000 0 0 {name=l302 lab=VBPC}
C {devices/lab_pin.sym} 6020 970 0 0 {name=l303 lab=q_X}
C {devices/lab_pin.sym} 6020 1000 0 0 {name=l304 lab=VDD}
T {lvt, 1/8 of the main cascode's W/L a unit} 6040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 1200 0 0 {name=MPX L=0.35 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 1230 0 0 {name=l305 lab=OUTP}
C {devices/lab_pin.sym} 5980 1200 0 0 {name=l306 lab=VDD}
C {devices/lab_pin.sym} 6020 1170 0 0 {name=l307 lab=c_X}
C {devices/lab_pin.sym} 6020 1200 0 0 {name=l308 lab=VDD}
T {dummy, off, loads OUTP as MN loads OUTN} 6040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1200 0 0 {name=MNX L=0.35 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 1230 0 0 {name=l309 lab=OUTN}
C {devices/lab_pin.sym} 6280 1200 0 0 {name=l310 lab=sb}
C {devices/lab_pin.sym} 6320 1170 0 0 {name=l311 lab=c_X}
C {devices/lab_pin.sym} 6320 1200 0 0 {name=l312 lab=VDD}
T {matches the OUTP switch} 6340 1240 0 0 0.2 0.2 {}
T {Wire loads} -600 1600 0 0 0.3 0.3 {}
C {devices/capa.sym} -600 1700 0 0 {name=CWOUTP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -600 1670 0 0 {name=l313 lab=OUTP}
C {devices/lab_pin.sym} -600 1730 0 0 {name=l314 lab=VSS}
C {devices/capa.sym} -500 1700 0 0 {name=CWOUTN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -500 1670 0 0 {name=l315 lab=OUTN}
C {devices/lab_pin.sym} -500 1730 0 0 {name=l316 lab=VSS}
C {devices/capa.sym} -400 1700 0 0 {name=CWVBP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -400 1670 0 0 {name=l317 lab=VBP}
C {devices/lab_pin.sym} -400 1730 0 0 {name=l318 lab=VSS}
T {spans the six sources} -380 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 1700 0 0 {name=CWVBPC m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 1670 0 0 {name=l319 lab=VBPC}
C {devices/lab_pin.sym} -200 1730 0 0 {name=l320 lab=VSS}
T {spans the six cascodes} -180 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1700 0 0 {name=CWS m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l321 lab=s}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l322 lab=VSS}
T {spans the decoders} 20 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1700 0 0 {name=CWSB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1670 0 0 {name=l323 lab=sb}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l324 lab=VSS}
T {spans the decoders} 220 1740 0 0 0.2 0.2 {}
