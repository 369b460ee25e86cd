v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO driver, two tapered inverters} 0 -260 0 0 0.4 0.4 {}
T {wide for delay matching} -60 150 0 0 0.2 0.2 {}
T {60 ps edge into TG gates at ss_cold} 140 150 0 0 0.2 0.2 {}
T {PMOS 2.5x to 2.9x for balanced edges} 0 -200 0 0 0.2 0.2 {}
T {route between stages} 60 220 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -160 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 500 -160 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 L=0.15 W=3.75 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=MID}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 lab=MID}
C {devices/lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2 L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l9 lab=MID}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l12 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN2 L=0.15 W=3.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 60 0 0 {name=l13 lab=MID}
C {devices/lab_pin.sym} 220 30 0 0 {name=l14 lab=OUT}
C {devices/lab_pin.sym} 220 60 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 90 0 0 {name=l16 lab=VSS}
C {devices/capa.sym} 100 260 0 0 {name=CWMID m=1 value=1f}
C {devices/lab_pin.sym} 100 230 0 0 {name=l17 lab=MID}
C {devices/lab_pin.sym} 100 290 0 0 {name=l18 lab=VSS}
