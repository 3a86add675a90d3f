v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -240 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 -200 0 0 {name=p5 lab=PBIAS}
C {opin.sym} -400 -160 0 0 {name=p6 lab=PCAS}
C {opin.sym} -400 -120 0 0 {name=p7 lab=NBIAS}
C {opin.sym} -400 -80 0 0 {name=p8 lab=NCAS}
C {opin.sym} -400 -40 0 0 {name=p9 lab=VCMB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=4.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {bench current input, three times the sinks' width so that M2 keeps 100 mV under PBIAS at ss, 0 C} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 L=2 W=4.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=PBIAS}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3 L=1 W=6.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=PBIAS}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=P3}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {PBIAS reference, tail density} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M4 L=0.5 W=9.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=PCAS}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=P3}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=PBIAS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M6 L=2 W=2.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=IBIAS}
C {lab_pin.sym} 1300 -30 0 1 {name=l18 lab=PTOP}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {6 uA through R2, sized so that PCAS leaves the mirrors 120 mV at ss, 0 C and M12 120 mV at ss, 105 C} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M7 L=0.5 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l21 lab=PCAS}
C {lab_pin.sym} 1620 -30 0 1 {name=l22 lab=PTOP}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=PCAS}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDD}
T {replica of the pfet cascodes near their density (2 to 8 uA), so PCAS sits one cascode Vsg below PTOP and the mirrors keep PTOP's drop} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M8 L=1 W=12.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=PBIAS}
C {lab_pin.sym} 20 170 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=NCAS}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=M10 L=2 W=2.73 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 200 0 0 {name=l33 lab=NSET}
C {lab_pin.sym} 660 170 0 1 {name=l34 lab=NCAS}
C {lab_pin.sym} 660 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 660 200 0 1 {name=l36 lab=VSS}
T {Vgs multiplier at the fold sinks' density, so NCAS is 1.44 times their Vgs and the fold nodes sit near 0.45 V at every corner} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=M11 L=1 W=6.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 200 0 0 {name=l37 lab=PBIAS}
C {lab_pin.sym} 980 170 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 980 230 0 1 {name=l39 lab=P11}
C {lab_pin.sym} 980 200 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 200 0 0 {name=M12 L=0.5 W=9.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 200 0 0 {name=l41 lab=PCAS}
C {lab_pin.sym} 1300 170 0 1 {name=l42 lab=P11}
C {lab_pin.sym} 1300 230 0 1 {name=l43 lab=NBIAS}
C {lab_pin.sym} 1300 200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M13 L=0.5 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l45 lab=NCAS}
C {lab_pin.sym} 1620 170 0 1 {name=l46 lab=NBIAS}
C {lab_pin.sym} 1620 230 0 1 {name=l47 lab=N13}
C {lab_pin.sym} 1620 200 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M14 L=2 W=1.82 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l49 lab=NBIAS}
C {lab_pin.sym} 20 370 0 1 {name=l50 lab=N13}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=VSS}
T {NBIAS reference, fold sink density (1.82 um per 10 uA)} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=M15 L=1 W=37.5 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 400 0 0 {name=l53 lab=PBIAS}
C {lab_pin.sym} 340 370 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 340 430 0 1 {name=l55 lab=P15}
C {lab_pin.sym} 340 400 0 1 {name=l56 lab=VDD}
T {replica of one fold node at 1/6 scale} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 400 0 0 {name=M16 L=0.5 W=55.2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 400 0 0 {name=l57 lab=PCAS}
C {lab_pin.sym} 660 370 0 1 {name=l58 lab=P15}
C {lab_pin.sym} 660 430 0 1 {name=l59 lab=XR}
C {lab_pin.sym} 660 400 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=M23 L=0.5 W=15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 400 0 0 {name=l61 lab=NCAS}
C {lab_pin.sym} 980 370 0 1 {name=l62 lab=XR}
C {lab_pin.sym} 980 430 0 1 {name=l63 lab=FR}
C {lab_pin.sym} 980 400 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=M17 L=2 W=6.76 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 400 0 0 {name=l65 lab=NBIAS}
C {lab_pin.sym} 1300 370 0 1 {name=l66 lab=FR}
C {lab_pin.sym} 1300 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1300 400 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M20 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l69 lab=XR}
C {lab_pin.sym} 1620 370 0 1 {name=l70 lab=FR}
C {lab_pin.sym} 1620 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l72 lab=VSS}
T {Current devices of the replica are 1/6 of their OTA partners at the same finger width, so XR tracks the first-stage CM at every corner.} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M21 L=0.5 W=9.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l73 lab=XR}
C {lab_pin.sym} 20 570 0 1 {name=l74 lab=VCMB}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=VSS}
T {output driver replica at the first-stage CM} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 600 0 0 {name=M22 L=0.5 W=17.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 600 0 0 {name=l77 lab=VCMB}
C {lab_pin.sym} 340 570 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 340 630 0 1 {name=l79 lab=VCMB}
C {lab_pin.sym} 340 600 0 1 {name=l80 lab=VDD}
T {output source replica, so VCMB is the gate voltage the output stage needs. 17.0 um, not 18.2, because its drain sits at VCMB and not at VCM: the CMFB copies any gap onto the output common mode.} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 600 0 0 {name=M18 L=1 W=12.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 600 0 0 {name=l81 lab=PBIAS}
C {lab_pin.sym} 660 570 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 660 630 0 1 {name=l83 lab=P18}
C {lab_pin.sym} 660 600 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=M19 L=0.5 W=18.4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 600 0 0 {name=l85 lab=PCAS}
C {lab_pin.sym} 980 570 0 1 {name=l86 lab=P18}
C {lab_pin.sym} 980 630 0 1 {name=l87 lab=VBP}
C {lab_pin.sym} 980 600 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1280 600 0 0 {name=R1 W=1 L=21.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 570 0 1 {name=l89 lab=VBP}
C {lab_pin.sym} 1280 630 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1260 600 0 0 {name=l91 lab=VSS}
T {sets VBP near 0.15 V} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C1 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l92 lab=VBP}
C {lab_pin.sym} 1600 630 0 1 {name=l93 lab=VSS}
T {VBP decoupling for the bottom-plate charge} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R2 W=0.5 L=61.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 0 830 0 1 {name=l95 lab=PTOP}
C {lab_pin.sym} -20 800 0 0 {name=l96 lab=VSS}
T {40 kohm, M6's current and the replica current across it set the mirrors' Vsd} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 800 0 0 {name=R3 W=0.5 L=61.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 770 0 1 {name=l97 lab=PCAS}
C {lab_pin.sym} 320 830 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 300 800 0 0 {name=l99 lab=VSS}
T {equal to R2, so PCAS takes a fixed share of VDD less the replica Vsg and rises with temperature as the pfet thresholds fall} 360 840 0 0 0.2 0.2 {}
T {20 uA, no cascode: NCAS leaves it only 0.33 V at 1.62 V} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 800 0 0 {name=R4 W=0.35 L=88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 770 0 1 {name=l100 lab=NCAS}
C {lab_pin.sym} 640 830 0 1 {name=l101 lab=NSET}
C {lab_pin.sym} 620 800 0 0 {name=l102 lab=VSS}
T {R4/R5 near 0.44 sets the multiplier, balanced between the fold sinks at ff_hot and M8 at ss_hot} 680 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 800 0 0 {name=R5 W=0.35 L=201.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 770 0 1 {name=l103 lab=NSET}
C {lab_pin.sym} 960 830 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 940 800 0 0 {name=l105 lab=VSS}
T {5 uA in the divider, the other 15 uA keeps M10 at the sinks' density} 1000 840 0 0 0.2 0.2 {}
