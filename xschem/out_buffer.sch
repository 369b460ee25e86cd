v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped PMOS source followers} -200 -520 0 0 0.5 0.5 {}
T {The follower drain is held one V_GS(MB) below the output, so its C_gd and
C_db are bootstrapped. MB carries the sink current less the source current (0.3 mA).
RD and CD damp the ring between the sum network and the follower's negative input
conductance, and add about 18 fF to the input at 412.5 MHz.} -200 -470 0 0 0.25 0.25 {}
C {devices/ipin.sym} -320 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -320 -260 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -260 -300 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -260 -260 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -320 -220 0 0 {name=p5 lab=VBO}
C {devices/ipin.sym} -320 -180 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -320 -140 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -320 -100 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MSP L=1 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {30 x VBO unit, cut for the supply goal} 60 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=VBO}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l4 lab=OUTP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MFP L=0.35 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {gm for 0.5 pF, short L} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l6 lab=OUTP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=DP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MBP L=0.15 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, keeps sink headroom} 360 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 lab=OUTP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l12 lab=DP}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MKP L=1 W=100 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {50 x VBN unit, ratio to the source kept} 60 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=DP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 lab=VBN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MSN L=1 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {30 x VBO unit, cut for the supply goal} 1060 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l19 lab=VBO}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l20 lab=OUTN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MFN L=0.35 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {gm for 0.5 pF, short L} 1060 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l22 lab=OUTN}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=INN}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l24 lab=DN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MBN L=0.15 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, keeps sink headroom} 1360 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l27 lab=OUTN}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l28 lab=DN}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MKN L=1 W=100 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {50 x VBN unit, ratio to the source kept} 1060 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l29 lab=DN}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 980 200 0 0 {name=l31 lab=VBN}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l32 lab=VSS}
T {Wire loads} 1600 -300 0 0 0.3 0.3 {}
T {CWOUT includes the follower n-well} 1600 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -200 0 0 {name=CWINP value=4f m=1}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l33 lab=INP}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=l34 lab=VSS}
C {devices/capa.sym} 1700 -200 0 0 {name=CWINN value=4f m=1}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l35 lab=INN}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l36 lab=VSS}
C {devices/capa.sym} 1800 -200 0 0 {name=CWOUTP value=20f m=1}
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 1800 -170 0 1 {name=l38 lab=VSS}
C {devices/capa.sym} 1900 -200 0 0 {name=CWOUTN value=20f m=1}
C {devices/lab_pin.sym} 1900 -230 0 1 {name=l39 lab=OUTN}
C {devices/lab_pin.sym} 1900 -170 0 1 {name=l40 lab=VSS}
C {devices/capa.sym} 1600 0 0 0 {name=CWDP value=3f m=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l41 lab=DP}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l42 lab=VSS}
C {devices/capa.sym} 1700 0 0 0 {name=CWDN value=3f m=1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l43 lab=DN}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l44 lab=VSS}
C {devices/capa.sym} 1800 0 0 0 {name=CWVBO value=8f m=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l45 lab=VBO}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l46 lab=VDD}
C {devices/capa.sym} 1900 0 0 0 {name=CWVBN value=8f m=1}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l47 lab=VBN}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l48 lab=VSS}
T {Input damping} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RDP W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
T {10k, resistive near 1 GHz} 40 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 470 0 0 {name=l49 lab=INP}
C {devices/lab_pin.sym} 0 530 0 0 {name=l50 lab=DMP}
C {devices/lab_pin.sym} -20 500 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 620 0 0 {name=CDP model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
T {60 fF, blocks DC} 40 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 590 0 0 {name=l52 lab=DMP}
C {devices/lab_pin.sym} 0 650 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=RDN W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
T {10k, resistive near 1 GHz} 1040 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l54 lab=INN}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l55 lab=DMN}
C {devices/lab_pin.sym} 980 500 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 620 0 0 {name=CDN model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
T {60 fF, blocks DC} 1040 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 590 0 0 {name=l57 lab=DMN}
C {devices/lab_pin.sym} 1000 650 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 1600 200 0 0 {name=CWDMP value=2f m=1}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l59 lab=DMP}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l60 lab=VSS}
C {devices/capa.sym} 1700 200 0 0 {name=CWDMN value=2f m=1}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l61 lab=DMN}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l62 lab=VSS}
