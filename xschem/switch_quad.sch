v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch quad, two double-balanced TG commutators into the sum node} 0 -260 0 0 0.4 0.4 {}
T {I commutator} 0 -200 0 0 0.25 0.25 {}
T {Q commutator} 800 -200 0 0 0.25 0.25 {}
T {NMOS: R_on under 800 Ohm at the swing top, ss and 85 C} 0 -160 0 0 0.2 0.2 {}
T {PMOS: minimum, off below 0.44 V} 0 -130 0 0 0.2 0.2 {}
T {R_S 3.0 kOhm, 2.85 um wide, so that its poly adds a quarter of the 5.73 um body capacitance to the sum node} -60 480 0 0 0.2 0.2 {}
T {C_sum one unit a side: the buffer, R_S and the drawn wiring add about 85 fF, and the pole must stay over 0.72 GHz at ff, 85 C, res and cap high} 740 480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -240 0 0 {name=p1 lab=DAC_IP}
C {devices/iopin.sym} -300 -210 0 0 {name=p2 lab=DAC_IN}
C {devices/iopin.sym} -300 -180 0 0 {name=p3 lab=DAC_QP}
C {devices/iopin.sym} -300 -150 0 0 {name=p4 lab=DAC_QN}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=LO_I}
C {devices/ipin.sym} -300 -90 0 0 {name=p6 lab=LO_IB}
C {devices/ipin.sym} -300 -60 0 0 {name=p7 lab=LO_Q}
C {devices/ipin.sym} -300 -30 0 0 {name=p8 lab=LO_QB}
C {devices/iopin.sym} -300 0 0 0 {name=p9 lab=SUMP}
C {devices/iopin.sym} -300 30 0 0 {name=p10 lab=SUMN}
C {devices/iopin.sym} -300 60 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -300 90 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=LO_IB}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l2 lab=DAC_IP}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=I_TO_SUMP}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNI1 L=0.15 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 lab=LO_I}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 lab=DAC_IP}
C {devices/lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 90 0 0 {name=l8 lab=I_TO_SUMP}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l9 lab=LO_IB}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l10 lab=DAC_IN}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l12 lab=I_TO_SUMN}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MNI2 L=0.15 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 60 0 0 {name=l13 lab=LO_I}
C {devices/lab_pin.sym} 220 30 0 0 {name=l14 lab=DAC_IN}
C {devices/lab_pin.sym} 220 60 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 90 0 0 {name=l16 lab=I_TO_SUMN}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MPI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l17 lab=LO_I}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l18 lab=DAC_IP}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l20 lab=I_TO_SUMN}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MNI3 L=0.15 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 0 {name=l21 lab=LO_IB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l22 lab=DAC_IP}
C {devices/lab_pin.sym} 420 60 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 90 0 0 {name=l24 lab=I_TO_SUMN}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MPI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l25 lab=LO_I}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l26 lab=DAC_IN}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l28 lab=I_TO_SUMP}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MNI4 L=0.15 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 60 0 0 {name=l29 lab=LO_IB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l30 lab=DAC_IN}
C {devices/lab_pin.sym} 620 60 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 90 0 0 {name=l32 lab=I_TO_SUMP}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MPQ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l33 lab=LO_QB}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l34 lab=DAC_QP}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l36 lab=Q_TO_SUMP}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MNQ1 L=0.15 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 60 0 0 {name=l37 lab=LO_Q}
C {devices/lab_pin.sym} 820 30 0 0 {name=l38 lab=DAC_QP}
C {devices/lab_pin.sym} 820 60 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 90 0 0 {name=l40 lab=Q_TO_SUMP}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MPQ2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l41 lab=LO_QB}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l42 lab=DAC_QN}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l44 lab=Q_TO_SUMN}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MNQ2 L=0.15 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 60 0 0 {name=l45 lab=LO_Q}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l46 lab=DAC_QN}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l48 lab=Q_TO_SUMN}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MPQ3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l49 lab=LO_Q}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l50 lab=DAC_QP}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l52 lab=Q_TO_SUMN}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=MNQ3 L=0.15 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l53 lab=LO_QB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l54 lab=DAC_QP}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l56 lab=Q_TO_SUMN}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=MPQ4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l57 lab=LO_Q}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l58 lab=DAC_QN}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l60 lab=Q_TO_SUMP}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=MNQ4 L=0.15 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l61 lab=LO_QB}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l62 lab=DAC_QN}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l64 lab=Q_TO_SUMP}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RIP W=2.85 L=25.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l65 lab=I_TO_SUMP}
C {devices/lab_pin.sym} 0 430 0 0 {name=l66 lab=SUMP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=RIN W=2.85 L=25.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l68 lab=I_TO_SUMN}
C {devices/lab_pin.sym} 200 430 0 0 {name=l69 lab=SUMN}
C {devices/lab_pin.sym} 180 400 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=RQP W=2.85 L=25.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l71 lab=Q_TO_SUMP}
C {devices/lab_pin.sym} 400 430 0 0 {name=l72 lab=SUMP}
C {devices/lab_pin.sym} 380 400 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=RQN W=2.85 L=25.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l74 lab=Q_TO_SUMN}
C {devices/lab_pin.sym} 600 430 0 0 {name=l75 lab=SUMN}
C {devices/lab_pin.sym} 580 400 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CSUMP1 model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l77 lab=SUMP}
C {devices/lab_pin.sym} 800 430 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CSUMN1 model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 0 {name=l81 lab=SUMN}
C {devices/lab_pin.sym} 900 430 0 0 {name=l82 lab=VSS}
