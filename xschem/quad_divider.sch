v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature divide-by-two, master-slave clocked-inverter latches} 0 -400 0 0 0.4 0.4 {}
T {Master, transparent while CLK is low} 0 -340 0 0 0.25 0.25 {}
T {Slave, transparent while CLK is high} 800 -340 0 0 0.25 0.25 {}
T {Output inverters} 1600 -340 0 0 0.25 0.25 {}
T {pull-up wide for I/Q delay matching} -60 230 0 0 0.2 0.2 {}
T {pull-up wide for I/Q delay matching} 140 260 0 0 0.2 0.2 {}
T {keeper, small: clocked, it never fights the data stage} 340 230 0 0 0.2 0.2 {}
T {keeper, small: clocked, it never fights the data stage} 540 260 0 0 0.2 0.2 {}
T {pull-up wide for I/Q delay matching} 740 230 0 0 0.2 0.2 {}
T {pull-up wide for I/Q delay matching} 940 260 0 0 0.2 0.2 {}
T {keeper, small: clocked, it never fights the data stage} 1140 230 0 0 0.2 0.2 {}
T {keeper, small: clocked, it never fights the data stage} 1340 260 0 0 0.2 0.2 {}
T {pull-down wide for I/Q delay matching} 1540 230 0 0 0.2 0.2 {}
T {pull-down wide for I/Q delay matching} 1740 260 0 0 0.2 0.2 {}
T {pull-down wide for I/Q delay matching} 1940 230 0 0 0.2 0.2 {}
T {pull-down wide for I/Q delay matching} 2140 260 0 0 0.2 0.2 {}
T {Only falling outputs set the LO crossing, so the data-stage pull-ups and the output pull-downs are the wide ones} 0 -280 0 0 0.2 0.2 {}
T {Set state with .ic on MASTER, MASTER_B, SLAVE, SLAVE_B} 0 -440 0 0 0.25 0.25 {}
T {route estimates} 0 400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=CLKB}
C {devices/opin.sym} -300 -220 0 0 {name=p3 lab=I}
C {devices/opin.sym} -300 -180 0 0 {name=p4 lab=IB}
C {devices/opin.sym} -300 -140 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=QB}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 -20 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP1 L=0.15 W=5.76 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l1 lab=SLAVE_B}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l4 lab=MASTER_B_DATA_UP}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP2 L=0.15 W=5.76 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l5 lab=CLK}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l6 lab=MASTER_B_DATA_UP}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l8 lab=MASTER_B}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN2 L=0.15 W=1.92 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l9 lab=CLKB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 lab=MASTER_B}
C {devices/lab_pin.sym} 20 60 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 90 0 0 {name=l12 lab=MASTER_B_DATA_DOWN}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN1 L=0.15 W=1.92 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l13 lab=SLAVE_B}
C {devices/lab_pin.sym} 20 120 0 0 {name=l14 lab=MASTER_B_DATA_DOWN}
C {devices/lab_pin.sym} 20 150 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MP3 L=0.15 W=5.76 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l17 lab=SLAVE}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l20 lab=MASTER_DATA_UP}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP4 L=0.15 W=5.76 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l21 lab=CLK}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l22 lab=MASTER_DATA_UP}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l24 lab=MASTER}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN4 L=0.15 W=1.92 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 60 0 0 {name=l25 lab=CLKB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l26 lab=MASTER}
C {devices/lab_pin.sym} 220 60 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 220 90 0 0 {name=l28 lab=MASTER_DATA_DOWN}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MN3 L=0.15 W=1.92 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 150 0 0 {name=l29 lab=SLAVE}
C {devices/lab_pin.sym} 220 120 0 0 {name=l30 lab=MASTER_DATA_DOWN}
C {devices/lab_pin.sym} 220 150 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 180 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MP5 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l33 lab=MASTER}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l36 lab=MASTER_B_HOLD_UP}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP6 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l37 lab=CLKB}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l38 lab=MASTER_B_HOLD_UP}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l40 lab=MASTER_B}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 0 {name=l41 lab=CLK}
C {devices/lab_pin.sym} 420 30 0 0 {name=l42 lab=MASTER_B}
C {devices/lab_pin.sym} 420 60 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 420 90 0 0 {name=l44 lab=MASTER_B_HOLD_DOWN}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l45 lab=MASTER}
C {devices/lab_pin.sym} 420 120 0 0 {name=l46 lab=MASTER_B_HOLD_DOWN}
C {devices/lab_pin.sym} 420 150 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 180 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MP7 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l49 lab=MASTER_B}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l52 lab=MASTER_HOLD_UP}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP8 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l53 lab=CLKB}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l54 lab=MASTER_HOLD_UP}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l56 lab=MASTER}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 60 0 0 {name=l57 lab=CLK}
C {devices/lab_pin.sym} 620 30 0 0 {name=l58 lab=MASTER}
C {devices/lab_pin.sym} 620 60 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 620 90 0 0 {name=l60 lab=MASTER_HOLD_DOWN}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MN7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 0 {name=l61 lab=MASTER_B}
C {devices/lab_pin.sym} 620 120 0 0 {name=l62 lab=MASTER_HOLD_DOWN}
C {devices/lab_pin.sym} 620 150 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 620 180 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MP9 L=0.15 W=5.76 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l65 lab=MASTER}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l68 lab=SLAVE_B_DATA_UP}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MP10 L=0.15 W=5.76 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l69 lab=CLKB}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l70 lab=SLAVE_B_DATA_UP}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l72 lab=SLAVE_B}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MN10 L=0.15 W=1.92 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 60 0 0 {name=l73 lab=CLK}
C {devices/lab_pin.sym} 820 30 0 0 {name=l74 lab=SLAVE_B}
C {devices/lab_pin.sym} 820 60 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 820 90 0 0 {name=l76 lab=SLAVE_B_DATA_DOWN}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MN9 L=0.15 W=1.92 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l77 lab=MASTER}
C {devices/lab_pin.sym} 820 120 0 0 {name=l78 lab=SLAVE_B_DATA_DOWN}
C {devices/lab_pin.sym} 820 150 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 820 180 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MP11 L=0.15 W=5.76 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l81 lab=MASTER_B}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l84 lab=SLAVE_DATA_UP}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MP12 L=0.15 W=5.76 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l85 lab=CLKB}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l86 lab=SLAVE_DATA_UP}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l88 lab=SLAVE}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MN12 L=0.15 W=1.92 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 60 0 0 {name=l89 lab=CLK}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l90 lab=SLAVE}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l92 lab=SLAVE_DATA_DOWN}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MN11 L=0.15 W=1.92 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 150 0 0 {name=l93 lab=MASTER_B}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l94 lab=SLAVE_DATA_DOWN}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MP13 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l97 lab=SLAVE}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l100 lab=SLAVE_B_HOLD_UP}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MP14 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l101 lab=CLK}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l102 lab=SLAVE_B_HOLD_UP}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l104 lab=SLAVE_B}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=MN14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l105 lab=CLKB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l106 lab=SLAVE_B}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l108 lab=SLAVE_B_HOLD_DOWN}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MN13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l109 lab=SLAVE}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l110 lab=SLAVE_B_HOLD_DOWN}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MP15 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l113 lab=SLAVE_B}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l116 lab=SLAVE_HOLD_UP}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=MP16 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l117 lab=CLK}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l118 lab=SLAVE_HOLD_UP}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l120 lab=SLAVE}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=MN16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l121 lab=CLKB}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l122 lab=SLAVE}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l124 lab=SLAVE_HOLD_DOWN}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MN15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l125 lab=SLAVE_B}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l126 lab=SLAVE_HOLD_DOWN}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=MP17 L=0.15 W=2.52 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l129 lab=MASTER_B}
C {devices/lab_pin.sym} 1620 -90 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 1620 -60 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l132 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=MN17 L=0.15 W=3.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l133 lab=MASTER_B}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l134 lab=Q}
C {devices/lab_pin.sym} 1620 60 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -60 0 0 {name=MP18 L=0.15 W=2.52 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l137 lab=MASTER}
C {devices/lab_pin.sym} 1820 -90 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 1820 -60 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l140 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=MN18 L=0.15 W=3.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l141 lab=MASTER}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l142 lab=QB}
C {devices/lab_pin.sym} 1820 60 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -60 0 0 {name=MP19 L=0.15 W=2.52 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -60 0 0 {name=l145 lab=SLAVE_B}
C {devices/lab_pin.sym} 2020 -90 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 2020 -60 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l148 lab=I}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=MN19 L=0.15 W=3.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l149 lab=SLAVE_B}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l150 lab=I}
C {devices/lab_pin.sym} 2020 60 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2020 90 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -60 0 0 {name=MP20 L=0.15 W=2.52 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=l153 lab=SLAVE}
C {devices/lab_pin.sym} 2220 -90 0 0 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 2220 -60 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l156 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 2200 60 0 0 {name=MN20 L=0.15 W=3.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l157 lab=SLAVE}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l158 lab=IB}
C {devices/lab_pin.sym} 2220 60 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 2220 90 0 0 {name=l160 lab=VSS}
C {devices/capa.sym} 0 460 0 0 {name=CWCLK m=1 value=6f}
C {devices/lab_pin.sym} 0 430 0 0 {name=l161 lab=CLK}
C {devices/lab_pin.sym} 0 490 0 0 {name=l162 lab=VSS}
C {devices/capa.sym} 100 460 0 0 {name=CWCLKB m=1 value=6f}
C {devices/lab_pin.sym} 100 430 0 0 {name=l163 lab=CLKB}
C {devices/lab_pin.sym} 100 490 0 0 {name=l164 lab=VSS}
C {devices/capa.sym} 200 460 0 0 {name=CWMASTER m=1 value=3f}
C {devices/lab_pin.sym} 200 430 0 0 {name=l165 lab=MASTER}
C {devices/lab_pin.sym} 200 490 0 0 {name=l166 lab=VSS}
C {devices/capa.sym} 300 460 0 0 {name=CWMASTERB m=1 value=3f}
C {devices/lab_pin.sym} 300 430 0 0 {name=l167 lab=MASTER_B}
C {devices/lab_pin.sym} 300 490 0 0 {name=l168 lab=VSS}
C {devices/capa.sym} 400 460 0 0 {name=CWSLAVE m=1 value=3f}
C {devices/lab_pin.sym} 400 430 0 0 {name=l169 lab=SLAVE}
C {devices/lab_pin.sym} 400 490 0 0 {name=l170 lab=VSS}
C {devices/capa.sym} 500 460 0 0 {name=CWSLAVEB m=1 value=3f}
C {devices/lab_pin.sym} 500 430 0 0 {name=l171 lab=SLAVE_B}
C {devices/lab_pin.sym} 500 490 0 0 {name=l172 lab=VSS}
C {devices/capa.sym} 600 460 0 0 {name=CWI m=1 value=3f}
C {devices/lab_pin.sym} 600 430 0 0 {name=l173 lab=I}
C {devices/lab_pin.sym} 600 490 0 0 {name=l174 lab=VSS}
C {devices/capa.sym} 700 460 0 0 {name=CWIB m=1 value=3f}
C {devices/lab_pin.sym} 700 430 0 0 {name=l175 lab=IB}
C {devices/lab_pin.sym} 700 490 0 0 {name=l176 lab=VSS}
C {devices/capa.sym} 800 460 0 0 {name=CWQ m=1 value=3f}
C {devices/lab_pin.sym} 800 430 0 0 {name=l177 lab=Q}
C {devices/lab_pin.sym} 800 490 0 0 {name=l178 lab=VSS}
C {devices/capa.sym} 900 460 0 0 {name=CWQB m=1 value=3f}
C {devices/lab_pin.sym} 900 430 0 0 {name=l179 lab=QB}
C {devices/lab_pin.sym} 900 490 0 0 {name=l180 lab=VSS}
