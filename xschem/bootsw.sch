v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -480 0 0 {name=p3 lab=VIN}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=PW}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=PWB}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=PWD}
C {ipin.sym} -400 -280 0 0 {name=p8 lab=PH1}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=PH1B}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=PHPW}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=PW}
T {R0 125 ohm at ss_hot; W=10, not 20, halves the turn-off charge on the floating plates} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=G}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=PW}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=PW}
T {PW on VIN 0.36 ns after PH1} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=PW}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=PHPW}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VSS}
T {PW to ground in hold} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l13 lab=CT}
C {lab_pin.sym} 600 30 0 1 {name=l14 lab=PWB}
T {Cboost 1.57 pF, k = 0.083 with 143 fF on the drawn gate; CT stays within 0.27 V of VDD at hold} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=M4 L=0.25 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 580 160 0 0 {name=l16 lab=G}
C {lab_pin.sym} 620 130 0 1 {name=l17 lab=CT}
C {lab_pin.sym} 620 160 0 1 {name=l18 lab=CT}
T {recharges Cboost in hold. L=0.25 cuts its off current in track from 50 nA to 6 pA (ff, 1.62 V, 105 C)} 660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l19 lab=PWB}
C {lab_pin.sym} 580 320 0 0 {name=l20 lab=PH1B}
C {lab_pin.sym} 620 350 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 620 320 0 1 {name=l22 lab=VSS}
T {CB to ground in hold} 660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 580 480 0 0 {name=l24 lab=G}
C {lab_pin.sym} 620 510 0 1 {name=l25 lab=PWB}
C {lab_pin.sym} 620 480 0 1 {name=l26 lab=PWB}
T {CB onto VIN} 660 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l80 lab=VIN}
C {lab_pin.sym} 580 640 0 0 {name=l81 lab=PH1}
C {lab_pin.sym} 620 670 0 1 {name=l82 lab=PWB}
C {lab_pin.sym} 620 640 0 1 {name=l83 lab=PWB}
T {holds CB at VIN while M6 turns on} 660 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=G}
C {lab_pin.sym} 1180 0 0 0 {name=l28 lab=P}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 lab=CT}
C {lab_pin.sym} 1220 0 0 1 {name=l30 lab=CT}
T {gate up in 0.45 ns at ss} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l31 lab=P}
C {lab_pin.sym} 1180 160 0 0 {name=l32 lab=PH1}
C {lab_pin.sym} 1220 130 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1220 160 0 1 {name=l34 lab=VDD}
T {holds M7 off in hold} 1260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l35 lab=P}
C {lab_pin.sym} 1180 320 0 0 {name=l36 lab=G}
C {lab_pin.sym} 1220 350 0 1 {name=l37 lab=PWB}
C {lab_pin.sym} 1220 320 0 1 {name=l38 lab=PWB}
T {keeps M7 on in track} 1260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l39 lab=P}
C {lab_pin.sym} 1180 480 0 0 {name=l40 lab=PH1}
C {lab_pin.sym} 1220 510 0 1 {name=l41 lab=PWB}
C {lab_pin.sym} 1220 480 0 1 {name=l42 lab=PWB}
T {starts M7 at track} 1260 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l43 lab=G}
C {lab_pin.sym} 1780 0 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1820 30 0 1 {name=l45 lab=PWD}
C {lab_pin.sym} 1820 0 0 1 {name=l46 lab=PWD}
T {cascode, limits M12 to VDD} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l47 lab=PWD}
C {lab_pin.sym} 1780 160 0 0 {name=l48 lab=PH1B}
C {lab_pin.sym} 1820 190 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1820 160 0 1 {name=l50 lab=VSS}
T {gate down in 0.26 ns at ss} 1860 150 0 0 0.2 0.2 {}
T {PWB is the bottom plate of Cboost and the p-well of M6, M9, M10 and M13, which all sit on it.} -400 560 0 0 0.2 0.2 {}
T {PWD is the source of M11 and its own p-well. PW, PWB and PWD share the deep n-well at VDD.} -400 590 0 0 0.2 0.2 {}
T {M13 holds CB at VIN from the PH1 edge, so CB stays above -0.03 V. M4 and M7 see up to 2.27 V for under 0.1 ns at the start of track, while G rises onto CT.} -400 620 0 0 0.2 0.2 {}
T {Worst terminal pair and its peak in V, input switch P of the whole circuit (schematic core) at ff_cold and ff_hot, 1.98 V, input VCM +/- 0.3 V} -400 680 0 0 0.18 0.18 {}
T {device   to track   track      to hold    hold} -400 705 0 0 0.18 0.18 {}
T {M1       GS 1.95       GS 1.90       GS 1.90       GS 1.29} -400 730 0 0 0.18 0.18 {}
T {M2       GS 1.90       GS 1.90       GS 1.89       DG 1.29} -400 755 0 0 0.18 0.18 {}
T {M3       GS 2.01       DS 1.29       GS 2.09       DG 1.98} -400 780 0 0 0.18 0.18 {}
T {M4       GS 2.27       DS 1.20       DG 2.01       DG 1.98} -400 805 0 0 0.18 0.18 {}
T {M5       GS 2.02       DS 1.29       DG 1.99       GS 1.98} -400 830 0 0 0.18 0.18 {}
T {M6       GS 1.90       GS 1.90       GS 1.90       DG 1.29} -400 855 0 0 0.18 0.18 {}
T {M7       DS 2.27       GS 1.90       DG 2.01       DG 1.98} -400 880 0 0 0.18 0.18 {}
T {M8       GS 1.99       DG 1.29       GS 2.05       DG 1.98} -400 905 0 0 0.18 0.18 {}
T {M9       DG 2.01       DG 1.90       DG 2.01       DG 1.98} -400 930 0 0 0.18 0.18 {}
T {M10      DS 2.01       DG 1.29       DG 1.98       DG 1.98} -400 955 0 0 0.18 0.18 {}
T {M11      GS 2.00       DS 1.54       DG 2.01       DG 1.98} -400 980 0 0 0.18 0.18 {}
T {M12      GS 2.02       DS 1.79       DG 1.99       DG 1.98} -400 1005 0 0 0.18 0.18 {}
T {M13      GS 1.53       DG 1.29       DS 1.34       DG 1.29} -400 1030 0 0 0.18 0.18 {}
