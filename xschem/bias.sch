v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} 0 -400 0 0 0.6 0.6 {}
T {IREF sinks into an input diode. VBO and VBN follow the shared definitions, each built from whole definition units (two for VBO, three for VBN) so the line keeps its voltage and the out_buffer gates settle faster. VBP is a cascode-compensated replica of the DAC unit. Every line has its own start-up detector.} 0 -340 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=VBPC}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=VBO}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=VBN}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {input diode, as VBN device} 40 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN1A L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l5 lab=VBO}
C {devices/lab_pin.sym} 280 100 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 320 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 0 {name=l8 lab=VSS}
T {20 uA unit into VBO} 340 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP1A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l9 lab=VBO}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 lab=VBO}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
T {VBO unit, shared definition} 340 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP2A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l13 lab=VBN}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l14 lab=VBO}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l16 lab=VDD}
T {20 uA unit into VBN} 640 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN2A L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 580 100 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 620 130 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l20 lab=VSS}
T {VBN unit, shared definition} 640 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN3 L=1 W=11.2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 880 100 0 0 {name=l22 lab=IREF}
C {devices/lab_pin.sym} 920 130 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 0 {name=l24 lab=VSS}
T {104 uA, VBP settling speed with the DAC and trim gates} 940 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MP3 L=1.2 W=41.6 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l25 lab=ar}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l28 lab=VDD}
T {26 DAC units at 104 uA, fingers as wide as the DAC's} 940 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=MP4 L=0.5 W=35.1 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l30 lab=VBPC}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l31 lab=ar}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l32 lab=VDD}
T {26 DAC cascode units} 940 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN4 L=1 W=5.32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l33 lab=VBPC}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l34 lab=IREF}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l36 lab=VSS}
T {52 uA for VBPC: the DAC cascodes' sources kick VBPC up as VBP turns them on, and the diode's gm sets the recovery} 1240 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MP5 L=1 W=33.88 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l37 lab=VBPC}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l38 lab=VBPC}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l40 lab=VDD}
T {Vth step over lvt cascode} 1240 -60 0 0 0.2 0.2 {}

T {Start-up, one detector a line. The sense device compares its line against an IREF fraction, and the deficit is mirrored up to a pull-down that is off once the line conducts. A small sink on each pull-down gate empties it after release, because a bare diode would let the gate decay only logarithmically and the pull-down would leak for hundreds of ns.} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MSO L=1 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l41 lab=do}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=VBO}
C {devices/lab_pin.sym} 20 470 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 20 500 0 0 {name=l44 lab=VDD}
T {6.2 uA sense at final VBO} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MBO L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l45 lab=do}
C {devices/lab_pin.sym} -20 700 0 0 {name=l46 lab=IREF}
C {devices/lab_pin.sym} 20 730 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 20 700 0 0 {name=l48 lab=VSS}
T {5.2 uA threshold, 0.83 of sense} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MDO L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 0 {name=l49 lab=do}
C {devices/lab_pin.sym} 180 500 0 0 {name=l50 lab=do}
C {devices/lab_pin.sym} 220 470 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 220 500 0 0 {name=l52 lab=VDD}
T {deficit diode, unit} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MEO L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 0 {name=l53 lab=eo}
C {devices/lab_pin.sym} 380 500 0 0 {name=l54 lab=do}
C {devices/lab_pin.sym} 420 470 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 420 500 0 0 {name=l56 lab=VDD}
T {deficit gain 5} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MFO L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l57 lab=eo}
C {devices/lab_pin.sym} 380 700 0 0 {name=l58 lab=eo}
C {devices/lab_pin.sym} 420 730 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 420 700 0 0 {name=l60 lab=VSS}
T {pull-down mirror input} 440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MGO L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l61 lab=VBO}
C {devices/lab_pin.sym} 580 700 0 0 {name=l62 lab=eo}
C {devices/lab_pin.sym} 620 730 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 620 700 0 0 {name=l64 lab=VSS}
T {pulls VBO, gain 12} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MU L=0.5 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 0 {name=l65 lab=VBN}
C {devices/lab_pin.sym} 580 500 0 0 {name=l66 lab=do}
C {devices/lab_pin.sym} 620 470 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 620 500 0 0 {name=l68 lab=VDD}
T {early VBN pull-up, gain 10} 640 540 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MSP L=1.2 W=2.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l69 lab=dp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l70 lab=VBP}
C {devices/lab_pin.sym} 20 870 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 20 900 0 0 {name=l72 lab=VDD}
T {DAC current density, 6.3 uA} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MBP L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l73 lab=dp}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l74 lab=IREF}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l76 lab=VSS}
T {5 uA threshold, 0.8 of sense} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MDP L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 0 {name=l77 lab=dp}
C {devices/lab_pin.sym} 180 900 0 0 {name=l78 lab=dp}
C {devices/lab_pin.sym} 220 870 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 220 900 0 0 {name=l80 lab=VDD}
T {deficit diode, unit} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MEP L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l81 lab=ep}
C {devices/lab_pin.sym} 380 900 0 0 {name=l82 lab=dp}
C {devices/lab_pin.sym} 420 870 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 420 900 0 0 {name=l84 lab=VDD}
T {deficit gain 5} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MFP L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l85 lab=ep}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l86 lab=ep}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l88 lab=VSS}
T {pull-down mirror input} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MGP L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l89 lab=VBP}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l90 lab=ep}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l92 lab=VSS}
T {pulls VBP, gain 16} 640 1140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MSC L=1 W=4.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l93 lab=dc}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l94 lab=VBPC}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l96 lab=VDD}
T {6.6 uA sense at final VBPC} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MBC L=1 W=0.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l97 lab=dc}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l98 lab=IREF}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l100 lab=VSS}
T {5.2 uA threshold, 0.8 of sense} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MDC L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l101 lab=dc}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l102 lab=dc}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l104 lab=VDD}
T {deficit diode, unit} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MEC L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l105 lab=ec}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l106 lab=dc}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l108 lab=VDD}
T {deficit gain 5} 440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MFC L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l109 lab=ec}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l110 lab=ec}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l112 lab=VSS}
T {pull-down mirror input} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MGC L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l113 lab=VBPC}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l114 lab=ec}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l116 lab=VSS}
T {pulls VBPC, gain 12} 640 1540 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MKO L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l141 lab=eo}
C {devices/lab_pin.sym} 180 700 0 0 {name=l142 lab=IREF}
C {devices/lab_pin.sym} 220 730 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 220 700 0 0 {name=l144 lab=VSS}
T {drains leakage after release} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MKP L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l145 lab=ep}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l146 lab=IREF}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l148 lab=VSS}
T {drains leakage after release} 240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MKC L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l149 lab=ec}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l150 lab=IREF}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l152 lab=VSS}
T {drains leakage after release} 240 1540 0 0 0.2 0.2 {}

T {Wire loads} 1000 300 0 0 0.3 0.3 {}
C {devices/capa.sym} 1000 450 0 0 {name=CWIREF m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l117 lab=IREF}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 1100 450 0 0 {name=CWVBO m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l119 lab=VBO}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 1200 450 0 0 {name=CWVBN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l121 lab=VBN}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l122 lab=VSS}
C {devices/capa.sym} 1300 450 0 0 {name=CWVBP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 420 0 0 {name=l123 lab=VBP}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l124 lab=VSS}
C {devices/capa.sym} 1400 450 0 0 {name=CWVBPC m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 420 0 0 {name=l125 lab=VBPC}
C {devices/lab_pin.sym} 1400 480 0 0 {name=l126 lab=VSS}
C {devices/capa.sym} 1500 450 0 0 {name=CWAR m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 420 0 0 {name=l127 lab=ar}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l128 lab=VSS}
C {devices/capa.sym} 1000 650 0 0 {name=CWDO m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 620 0 0 {name=l129 lab=do}
C {devices/lab_pin.sym} 1000 680 0 0 {name=l130 lab=VSS}
C {devices/capa.sym} 1100 650 0 0 {name=CWEO m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l131 lab=eo}
C {devices/lab_pin.sym} 1100 680 0 0 {name=l132 lab=VSS}
C {devices/capa.sym} 1200 650 0 0 {name=CWDP m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 620 0 0 {name=l133 lab=dp}
C {devices/lab_pin.sym} 1200 680 0 0 {name=l134 lab=VSS}
C {devices/capa.sym} 1300 650 0 0 {name=CWEP m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 620 0 0 {name=l135 lab=ep}
C {devices/lab_pin.sym} 1300 680 0 0 {name=l136 lab=VSS}
C {devices/capa.sym} 1400 650 0 0 {name=CWDC m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 620 0 0 {name=l137 lab=dc}
C {devices/lab_pin.sym} 1400 680 0 0 {name=l138 lab=VSS}
C {devices/capa.sym} 1500 650 0 0 {name=CWEC m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 620 0 0 {name=l139 lab=ec}
C {devices/lab_pin.sym} 1500 680 0 0 {name=l140 lab=VSS}

T {Extra definition units. Each is a full copy of the unit beside its first one, so the line voltage is unchanged and only its transconductance grows.} 1600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MN1B L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l201 lab=VBO}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l202 lab=IREF}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l204 lab=VSS}
T {second VBO unit sink} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MP1B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l205 lab=VBO}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l206 lab=VBO}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l208 lab=VDD}
T {second VBO unit diode} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=MP2B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l209 lab=VBN}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l210 lab=VBO}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l212 lab=VDD}
T {second VBN unit feed} 1940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MN2B L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l213 lab=VBN}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l214 lab=VBN}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l216 lab=VSS}
T {second VBN unit diode} 1940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=MP2C L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l217 lab=VBN}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l218 lab=VBO}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 2220 -100 0 0 {name=l220 lab=VDD}
T {third VBN unit feed} 2240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MN2C L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l221 lab=VBN}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l222 lab=VBN}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l224 lab=VSS}
T {third VBN unit diode} 2240 140 0 0 0.2 0.2 {}

T {VBN detector, the nfet mirror image of the others. Sense and threshold both sit at unit width with long L, because a narrow nfet sense drifts about 10 percent against the pfet threshold over the corners.} 0 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MSN L=3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l225 lab=dn}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l226 lab=VBN}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l228 lab=VSS}
T {7.2 uA sense at final VBN} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MBN L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l229 lab=dn}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l230 lab=VBO}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l232 lab=VDD}
T {6.3 uA threshold, 0.87 of sense} 40 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=MDN L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l233 lab=dn}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l234 lab=dn}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l236 lab=VSS}
T {deficit diode, unit} 240 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MEN L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l237 lab=en}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l238 lab=dn}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l240 lab=VSS}
T {deficit gain 10} 440 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1900 0 0 {name=MFN L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l241 lab=en}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l242 lab=en}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l244 lab=VDD}
T {pull-up mirror input} 440 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=MGN L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l245 lab=VBN}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l246 lab=en}
C {devices/lab_pin.sym} 620 1870 0 0 {name=l247 lab=VDD}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l248 lab=VDD}
T {pulls VBN up, gain 12} 640 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1900 0 0 {name=MKN L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1930 0 0 {name=l249 lab=en}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l250 lab=VBO}
C {devices/lab_pin.sym} 220 1870 0 0 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l252 lab=VDD}
T {drains leakage after release} 240 1860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 650 0 0 {name=CWDN m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 620 0 0 {name=l253 lab=dn}
C {devices/lab_pin.sym} 1600 680 0 0 {name=l254 lab=VSS}
C {devices/capa.sym} 1700 650 0 0 {name=CWEN m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 620 0 0 {name=l255 lab=en}
C {devices/lab_pin.sym} 1700 680 0 0 {name=l256 lab=VSS}
