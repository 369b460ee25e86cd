v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO driver, NAND gate and output inverter} 0 -300 0 0 0.4 0.4 {}
T {The NAND takes the paired driver's MID, so OUT rises only after the paired OUT has started to fall. The two switches of a commutator pair then never conduct together.} 0 -260 0 0 0.2 0.2 {}
T {series pair, wide for the MID fall at ss and 85 C} -60 330 0 0 0.2 0.2 {}
T {one pfet lifts MID alone} -60 -130 0 0 0.2 0.2 {}
T {edges under 60 ps into the TG gates, slow corners} 340 150 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=PARTNER}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=MID}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPA L=0.15 W=6.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=MID}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPB L=0.15 W=6.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l5 lab=PARTNER}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=MID}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNB L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 120 0 0 {name=l9 lab=PARTNER}
C {devices/lab_pin.sym} 20 90 0 0 {name=l10 lab=MID}
C {devices/lab_pin.sym} 20 150 0 0 {name=l11 lab=STACK}
C {devices/lab_pin.sym} 20 120 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNA L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l13 lab=IN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l14 lab=STACK}
C {devices/lab_pin.sym} 20 290 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP2 L=0.15 W=13 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l17 lab=MID}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN2 L=0.15 W=4.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 120 0 0 {name=l21 lab=MID}
C {devices/lab_pin.sym} 420 90 0 0 {name=l22 lab=OUT}
C {devices/lab_pin.sym} 420 150 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 120 0 0 {name=l24 lab=VSS}
