v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -500 520 -500 {lab=CT}
N 520 -500 700 -500 {lab=CT}
N 700 -500 1020 -500 {lab=CT}
N 520 -500 520 -470 {lab=CT}
N 620 -380 740 -380 {lab=P}
N 740 -380 860 -380 {lab=P}
N 860 -380 920 -380 {lab=P}
N 920 -380 960 -380 {lab=P}
N 960 -470 960 -380 {lab=P}
N 960 -470 980 -470 {lab=P}
N 60 -320 180 -320 {lab=PWB}
N 180 -320 320 -320 {lab=PWB}
N 320 -320 520 -320 {lab=PWB}
N 520 -320 620 -320 {lab=PWB}
N 620 -320 740 -320 {lab=PWB}
N 520 -410 520 -320 {lab=PWB}
N 520 -320 520 -290 {lab=PWB}
N 40 -200 180 -200 {lab=VIN}
N 180 -200 320 -200 {lab=VIN}
N 320 -200 880 -200 {lab=VIN}
N 880 -200 1100 -200 {lab=VIN}
N 180 -260 180 -200 {lab=VIN}
N 320 -260 320 -200 {lab=VIN}
N 880 -140 880 -120 {lab=PW}
N 880 -120 880 -100 {lab=PW}
N 880 -120 1000 -120 {lab=PW}
N 1100 -140 1100 -60 {lab=VOUT}
N 1100 -60 1280 -60 {lab=VOUT}
N 1020 -440 1220 -440 {lab=G}
N 1220 -440 1220 -170 {lab=G}
N 1220 -170 1220 -110 {lab=G}
N 1220 -110 1400 -110 {lab=G}
N 1400 -110 1400 -80 {lab=G}
N 1140 -170 1220 -170 {lab=G}
N 1400 -20 1400 0 {lab=PWD}
N 1400 0 1400 30 {lab=PWD}
N 1400 0 1520 0 {lab=PWD}
C {iopin.sym} -200 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -520 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 -200 0 1 {name=p3 lab=VIN}
C {iopin.sym} 1280 -60 0 0 {name=p4 lab=VOUT}
C {iopin.sym} 1000 -120 0 0 {name=p5 lab=PW}
C {iopin.sym} 60 -320 0 1 {name=p6 lab=PWB}
C {iopin.sym} 1520 0 0 0 {name=p7 lab=PWD}
C {ipin.sym} -200 -480 0 0 {name=p8 lab=PH1}
C {ipin.sym} -200 -440 0 0 {name=p9 lab=PH1B}
C {ipin.sym} -200 -400 0 0 {name=p10 lab=PHPW}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -170 0 1 {name=M1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 -170 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 -70 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -440 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 320 -470 0 1 {name=l2 lab=CT}
C {lab_pin.sym} 280 -470 0 0 {name=l3 lab=G}
C {lab_pin.sym} 1020 -470 0 1 {name=l4 lab=CT}
C {lab_pin.sym} 700 -500 0 0 {name=l5 lab=CT}
T {M4 recharges Cboost in hold.\nL=0.25 cuts its off current\nin track from 50 nA to 6 pA\n(ff, 1.62 V, 105 C)} 140 -610 0 0 0.2 0.2 {}
T {Cboost 1.57 pF, k = 0.083\nwith 143 fF on the drawn gate.\nCT stays within 0.27 V\nof VDD at hold} 540 -610 0 0 0.2 0.2 {}
T {M7 gate up\nin 0.45 ns at ss} 1040 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -440 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -470 0 0 {name=M4 L=0.25 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -260 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -440 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 860 -410 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 820 -410 0 0 {name=l8 lab=PH1}
C {lab_pin.sym} 580 -350 0 0 {name=l9 lab=G}
C {lab_pin.sym} 620 -350 0 1 {name=l10 lab=PWB}
C {lab_pin.sym} 700 -350 0 0 {name=l11 lab=PH1}
C {lab_pin.sym} 740 -350 0 1 {name=l12 lab=PWB}
C {lab_pin.sym} 920 -380 0 0 {name=l13 lab=P}
T {M8 holds M7\noff in hold} 880 -340 0 0 0.2 0.2 {}
T {M9 keeps M7 on in track} 560 -250 0 0 0.2 0.2 {}
T {M10 starts M7 at track} 560 -236 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -290 2 0 {name=M6 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -290 2 0 {name=M13 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -470 0 0 {name=M7 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -260 0 0 {name=l14 lab=PH1B}
C {lab_pin.sym} 520 -230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 -260 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 360 -290 0 1 {name=l17 lab=G}
C {lab_pin.sym} 320 -290 0 0 {name=l18 lab=PWB}
C {lab_pin.sym} 220 -290 0 1 {name=l19 lab=PH1}
C {lab_pin.sym} 180 -290 0 0 {name=l20 lab=PWB}
T {M5 CB to\nground in hold} 560 -290 0 0 0.2 0.2 {}
T {M6 CB onto VIN} 300 -236 0 0 0.2 0.2 {}
T {M13 holds CB at VIN\nwhile M6 turns on} 100 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -410 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -350 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -350 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -170 0 0 {name=l21 lab=G}
C {lab_pin.sym} 880 -170 0 1 {name=l22 lab=PW}
C {lab_pin.sym} 1100 -170 0 0 {name=l23 lab=PW}
C {lab_pin.sym} 840 -70 0 0 {name=l24 lab=PHPW}
C {lab_pin.sym} 880 -40 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 880 -70 0 1 {name=l26 lab=VSS}
T {M1 R0 125 ohm at ss_hot. W=10, not 20,\nhalves the turn-off charge\non the floating plates} 1240 -260 0 0 0.2 0.2 {}
T {M2 PW on VIN\n0.36 ns after PH1} 700 -150 0 0 0.2 0.2 {}
T {M3 PW to\nground in hold} 920 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -50 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 60 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -440 0 1 {name=l27 lab=G}
C {lab_pin.sym} 1360 -50 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1400 -50 0 1 {name=l29 lab=PWD}
C {lab_pin.sym} 1360 60 0 0 {name=l30 lab=PH1B}
C {lab_pin.sym} 1400 90 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1400 60 0 1 {name=l32 lab=VSS}
T {M11 cascode,\nlimits M12 to VDD} 1440 -80 0 0 0.2 0.2 {}
T {M12 gate down\nin 0.26 ns at ss} 1440 70 0 0 0.2 0.2 {}
T {PWB is the bottom plate of Cboost and the p-well of M6, M9, M10 and M13, which all sit on it.} -200 160 0 0 0.2 0.2 {}
T {PWD is the source of M11 and its own p-well. PW, PWB and PWD share the deep n-well at VDD.} -200 190 0 0 0.2 0.2 {}
T {M13 holds CB at VIN from the PH1 edge, so CB stays above -0.03 V. M4 and M7 see up to 2.27 V for under 0.1 ns at the start of track, while G rises onto CT.} -200 220 0 0 0.2 0.2 {}
T {Worst terminal pair and its peak in V, input switch P of the whole circuit (schematic core) at ff_cold and ff_hot, 1.98 V, input VCM +/- 0.3 V} -200 260 0 0 0.18 0.18 {}
T {device   to track   track      to hold    hold} -200 285 0 0 0.18 0.18 {}
T {M1       GS 1.95       GS 1.90       GS 1.90       GS 1.29} -200 310 0 0 0.18 0.18 {}
T {M2       GS 1.90       GS 1.90       GS 1.89       DG 1.29} -200 335 0 0 0.18 0.18 {}
T {M3       GS 2.01       DS 1.29       GS 2.09       DG 1.98} -200 360 0 0 0.18 0.18 {}
T {M4       GS 2.27       DS 1.20       DG 2.01       DG 1.98} -200 385 0 0 0.18 0.18 {}
T {M5       GS 2.02       DS 1.29       DG 1.99       GS 1.98} -200 410 0 0 0.18 0.18 {}
T {M6       GS 1.90       GS 1.90       GS 1.90       DG 1.29} -200 435 0 0 0.18 0.18 {}
T {M7       DS 2.27       GS 1.90       DG 2.01       DG 1.98} -200 460 0 0 0.18 0.18 {}
T {M8       GS 1.99       DG 1.29       GS 2.05       DG 1.98} -200 485 0 0 0.18 0.18 {}
T {M9       DG 2.01       DG 1.90       DG 2.01       DG 1.98} -200 510 0 0 0.18 0.18 {}
T {M10      DS 2.01       DG 1.29       DG 1.98       DG 1.98} -200 535 0 0 0.18 0.18 {}
T {M11      GS 2.00       DS 1.54       DG 2.01       DG 1.98} -200 560 0 0 0.18 0.18 {}
T {M12      GS 2.02       DS 1.79       DG 1.99       DG 1.98} -200 585 0 0 0.18 0.18 {}
T {M13      GS 1.53       DG 1.29       DS 1.34       DG 1.29} -200 610 0 0 0.18 0.18 {}

