v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -200 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -160 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=CMC}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=PBIAS}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=PCAS}
C {ipin.sym} -400 0 0 0 {name=p10 lab=NBIAS}
C {ipin.sym} -400 40 0 0 {name=p11 lab=NCAS}
C {ipin.sym} -400 80 0 0 {name=p12 lab=PH1}
C {opin.sym} -400 120 0 0 {name=p13 lab=XA}
C {opin.sym} -400 160 0 0 {name=p14 lab=XB}
C {ipin.sym} -400 200 0 0 {name=p15 lab=SENSEA}
C {ipin.sym} -400 240 0 0 {name=p16 lab=SENSEB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0 L=1 W=300 nf=48 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {tail, 232 uA a side for pair gm} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M1 L=0.35 W=171 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=FA}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=TAIL}
T {input pair, area for offset, well on source} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M2 L=0.35 W=171 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=FB}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M3 L=2 W=40.56 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=NBIAS}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=FA}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {fold sink, takes the pair current, six fingers for the 1/6 replica, 1.3 times wider for a lower Vdsat so the fold node keeps 100 mV each side at ss_hot and ff_hot} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M4 L=2 W=40.56 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=NBIAS}
C {lab_pin.sym} 1300 -30 0 1 {name=l18 lab=FB}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=2 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l21 lab=SENSEA}
C {lab_pin.sym} 1620 -30 0 1 {name=l22 lab=FA}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VSS}
T {first-stage CM sense, cross-coupled so only CM reaches the folds; gates are ports so the loop can be broken} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M6 L=2 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=SENSEB}
C {lab_pin.sym} 20 170 0 1 {name=l26 lab=FA}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=M7 L=2 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 200 0 0 {name=l29 lab=SENSEA}
C {lab_pin.sym} 340 170 0 1 {name=l30 lab=FB}
C {lab_pin.sym} 340 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=M8 L=2 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 200 0 0 {name=l33 lab=SENSEB}
C {lab_pin.sym} 660 170 0 1 {name=l34 lab=FB}
C {lab_pin.sym} 660 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 660 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M9 L=0.5 W=30 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 200 0 0 {name=l37 lab=NCAS}
C {lab_pin.sym} 980 170 0 1 {name=l38 lab=XA}
C {lab_pin.sym} 980 230 0 1 {name=l39 lab=FA}
C {lab_pin.sym} 980 200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=M10 L=0.5 W=30 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 200 0 0 {name=l41 lab=NCAS}
C {lab_pin.sym} 1300 170 0 1 {name=l42 lab=XB}
C {lab_pin.sym} 1300 230 0 1 {name=l43 lab=FB}
C {lab_pin.sym} 1300 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M11 L=1 W=75 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l45 lab=PBIAS}
C {lab_pin.sym} 1620 170 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1620 230 0 1 {name=l47 lab=TA}
C {lab_pin.sym} 1620 200 0 1 {name=l48 lab=VDD}
T {top load, same density as tail} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M12 L=1 W=75 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l49 lab=PBIAS}
C {lab_pin.sym} 20 370 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=TB}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=M13 L=0.5 W=120 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 400 0 0 {name=l53 lab=PCAS}
C {lab_pin.sym} 340 370 0 1 {name=l54 lab=TA}
C {lab_pin.sym} 340 430 0 1 {name=l55 lab=XA}
C {lab_pin.sym} 340 400 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 400 0 0 {name=M14 L=0.5 W=120 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 400 0 0 {name=l57 lab=PCAS}
C {lab_pin.sym} 660 370 0 1 {name=l58 lab=TB}
C {lab_pin.sym} 660 430 0 1 {name=l59 lab=XB}
C {lab_pin.sym} 660 400 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=M15 L=0.5 W=81.9 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 400 0 0 {name=l61 lab=XA}
C {lab_pin.sym} 980 370 0 1 {name=l62 lab=OUTP}
C {lab_pin.sym} 980 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 980 400 0 1 {name=l64 lab=VSS}
T {output driver, nine fingers so gm2 keeps the second pole with the 6 pF output cap} 1000 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=M16 L=0.5 W=81.9 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 400 0 0 {name=l65 lab=XB}
C {lab_pin.sym} 1300 370 0 1 {name=l66 lab=OUTN}
C {lab_pin.sym} 1300 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1300 400 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M17 L=0.5 W=163.8 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l69 lab=CMC}
C {lab_pin.sym} 1620 370 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1620 430 0 1 {name=l71 lab=OUTP}
C {lab_pin.sym} 1620 400 0 1 {name=l72 lab=VDD}
T {output source, gate is the CM control, scaled with M15 so the 1/6 replica in bias still holds} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M18 L=0.5 W=163.8 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l73 lab=CMC}
C {lab_pin.sym} 20 570 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=OUTN}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 600 0 0 {name=C1 W=54.77 L=54.77 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l77 lab=ZA}
C {lab_pin.sym} 320 630 0 1 {name=l78 lab=OUTP}
T {Miller cap, 6 pF sets the hold noise band, 6.5 pF rings past 0.02 % at ss_cold} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 600 0 0 {name=C2 W=54.77 L=54.77 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l79 lab=ZB}
C {lab_pin.sym} 640 630 0 1 {name=l80 lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} 960 600 0 0 {name=R1 W=2 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 570 0 1 {name=l81 lab=ZA}
C {lab_pin.sym} 960 630 0 1 {name=l82 lab=XA}
C {lab_pin.sym} 940 600 0 0 {name=l83 lab=VSS}
T {nulling resistor, shortened with the wider driver, zero above the second pole} 1000 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 600 0 0 {name=R2 W=2 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 570 0 1 {name=l84 lab=ZB}
C {lab_pin.sym} 1280 630 0 1 {name=l85 lab=XB}
C {lab_pin.sym} 1260 600 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C3 W=54.77 L=54.77 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l87 lab=OUTP}
C {lab_pin.sym} 1600 630 0 1 {name=l88 lab=VSS}
T {output cap, 6 pF limits the output-stage noise band, 7 pF rings past 0.02 % at ss_hot} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C4 W=54.77 L=54.77 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l89 lab=OUTN}
C {lab_pin.sym} 0 830 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 640 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 610 0 1 {name=l300 lab=XA}
C {lab_pin.sym} 2260 640 0 0 {name=l301 lab=PH1}
C {lab_pin.sym} 2300 670 0 1 {name=l302 lab=XB}
C {lab_pin.sym} 2300 640 0 1 {name=l303 lab=VSS}
T {track reset of the first stage, lvt to conduct at 0.7 V} 2320 680 0 0 0.2 0.2 {}
T {In track the outputs are shorted, but the Miller capacitors keep the last held value and half of it survives into the next hold. Shorting XA to XB with the outputs clears both stages, so every hold starts from zero.} 2280 720 0 0 0.2 0.2 {}
