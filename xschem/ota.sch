v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1500 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1500 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1500 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} -1500 -520 0 0 {name=p4 lab=INN}
C {opin.sym} -1500 -480 0 0 {name=p5 lab=OUTP}
C {opin.sym} -1500 -440 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -1500 -400 0 0 {name=p7 lab=CMC}
C {ipin.sym} -1500 -360 0 0 {name=p8 lab=PBIAS}
C {ipin.sym} -1500 -320 0 0 {name=p9 lab=PCAS}
C {ipin.sym} -1500 -280 0 0 {name=p10 lab=NBIAS}
C {ipin.sym} -1500 -240 0 0 {name=p11 lab=NCAS}
C {ipin.sym} -1500 -200 0 0 {name=p12 lab=PH1}
C {opin.sym} -1500 -160 0 0 {name=p13 lab=XA}
C {opin.sym} -1500 -120 0 0 {name=p14 lab=XB}
C {ipin.sym} -1500 -80 0 0 {name=p15 lab=SENSEA}
C {ipin.sym} -1500 -40 0 0 {name=p16 lab=SENSEB}
N -1100 -700 1100 -700 {lab=VDD}
C {lab_pin.sym} -1100 -700 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -1100 -40 1100 -40 {lab=VSS}
C {lab_pin.sym} -1100 -40 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -20 -620 0 0 {name=M0 L=1 W=300 nf=48 mult=1 model=pfet_01v8 spiceprefix=X}
N 0 -650 0 -700 {lab=VDD}
N 0 -620 30 -620 {lab=VDD}
C {lab_pin.sym} 30 -620 0 1 {name=l3 sig_type=std_logic lab=VDD}
N -40 -620 -80 -620 {lab=PBIAS}
C {lab_pin.sym} -80 -620 0 0 {name=l4 sig_type=std_logic lab=PBIAS}
N 0 -590 0 -540 {lab=TAIL}
N -250 -540 0 -540 {lab=TAIL}
N 0 -540 250 -540 {lab=TAIL}
C {lab_pin.sym} 0 -540 0 1 {name=l5 sig_type=std_logic lab=TAIL}
T {tail, 232 uA a side for pair gm} 30 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -130 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -40 -130 -80 -130 {lab=PH1}
C {lab_pin.sym} -80 -130 0 0 {name=l6 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 0 -160 0 1 {name=l7 sig_type=std_logic lab=XA}
C {lab_pin.sym} 0 -100 0 1 {name=l8 sig_type=std_logic lab=XB}
C {lab_pin.sym} 0 -130 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {track reset of the first stage, lvt to conduct at 0.7 V} 30 -100 0 0 0.2 0.2 {}
T {In track the outputs are shorted, but the Miller capacitors keep the last held value and half of it survives into the next hold. Shorting XA to XB with the outputs clears both stages, so every hold starts from zero.} 30 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -620 0 0 {name=M11 L=1 W=75 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
N -480 -650 -480 -700 {lab=VDD}
N -480 -620 -450 -620 {lab=VDD}
C {lab_pin.sym} -450 -620 0 1 {name=l10 sig_type=std_logic lab=VDD}
N -520 -620 -560 -620 {lab=PBIAS}
C {lab_pin.sym} -560 -620 0 0 {name=l11 sig_type=std_logic lab=PBIAS}
N -480 -590 -480 -570 {lab=TA}
C {sky130_fd_pr/pfet_01v8.sym} -500 -540 0 0 {name=M13 L=0.5 W=120 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
N -480 -540 -450 -540 {lab=VDD}
C {lab_pin.sym} -450 -540 0 1 {name=l12 sig_type=std_logic lab=VDD}
N -520 -540 -560 -540 {lab=PCAS}
C {lab_pin.sym} -560 -540 0 0 {name=l13 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} -480 -570 0 1 {name=l14 sig_type=std_logic lab=TA}
T {top load, same density as tail} -460 -680 0 0 0.2 0.2 {}
T {pfet cascode, L as the PCAS replica M7 in bias} -460 -560 0 0 0.2 0.2 {}
N -480 -510 -480 -460 {lab=XA}
N -480 -460 -480 -420 {lab=XA}
C {sky130_fd_pr/nfet_01v8.sym} -500 -390 0 0 {name=M9 L=0.5 W=30 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N -520 -390 -560 -390 {lab=NCAS}
C {lab_pin.sym} -560 -390 0 0 {name=l15 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} -480 -390 0 1 {name=l16 sig_type=std_logic lab=VSS}
N -480 -360 -480 -320 {lab=FA}
N -480 -320 -480 -280 {lab=FA}
C {sky130_fd_pr/nfet_01v8.sym} -500 -250 0 0 {name=M3 L=2 W=40.56 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
N -520 -250 -560 -250 {lab=NBIAS}
C {lab_pin.sym} -560 -250 0 0 {name=l17 sig_type=std_logic lab=NBIAS}
N -480 -250 -450 -250 {lab=VSS}
C {lab_pin.sym} -450 -250 0 1 {name=l18 sig_type=std_logic lab=VSS}
N -480 -220 -480 -40 {lab=VSS}
T {fold cascode, wide and short for a low Vdsat, so the fold node keeps 100 mV below XA} -460 -440 0 0 0.2 0.2 {}
T {fold sink, takes the pair current, six fingers for the 1/6 replica, 1.3 times wider for a lower Vdsat so the fold node keeps 100 mV each side at ss_hot and ff_hot} -460 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -270 -480 0 0 {name=M1 L=0.35 W=171 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
N -250 -540 -250 -510 {lab=TAIL}
N -250 -480 -220 -480 {lab=TAIL}
C {lab_pin.sym} -220 -480 0 1 {name=l19 sig_type=std_logic lab=TAIL}
N -290 -480 -330 -480 {lab=INP}
C {lab_pin.sym} -330 -480 0 0 {name=l20 sig_type=std_logic lab=INP}
N -250 -450 -250 -320 {lab=FA}
N -250 -320 -330 -320 {lab=FA}
N -330 -320 -400 -320 {lab=FA}
N -400 -320 -480 -320 {lab=FA}
C {lab_pin.sym} -250 -320 0 1 {name=l21 sig_type=std_logic lab=FA}
T {input pair, area for offset, well on source} -230 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 -250 0 0 {name=M5 L=2 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
N -400 -320 -400 -280 {lab=FA}
N -440 -250 -440 -200 {lab=SENSEA}
C {lab_pin.sym} -440 -200 0 0 {name=l22 sig_type=std_logic lab=SENSEA}
N -400 -220 -400 -40 {lab=VSS}
C {lab_pin.sym} -400 -250 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -350 -250 0 0 {name=M6 L=2 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
N -330 -320 -330 -280 {lab=FA}
N -370 -250 -370 -160 {lab=SENSEB}
C {lab_pin.sym} -370 -160 0 0 {name=l24 sig_type=std_logic lab=SENSEB}
N -330 -220 -330 -40 {lab=VSS}
C {lab_pin.sym} -330 -250 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {first-stage CM sense, cross-coupled so only CM reaches the folds; gates are ports so the loop can be broken} -390 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -840 -620 0 0 {name=M17 L=0.5 W=163.8 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
N -820 -650 -820 -700 {lab=VDD}
N -820 -620 -790 -620 {lab=VDD}
C {lab_pin.sym} -790 -620 0 1 {name=l26 sig_type=std_logic lab=VDD}
N -860 -620 -900 -620 {lab=CMC}
C {lab_pin.sym} -900 -620 0 0 {name=l27 sig_type=std_logic lab=CMC}
N -820 -590 -820 -560 {lab=OUTP}
N -820 -560 -820 -380 {lab=OUTP}
N -820 -380 -820 -280 {lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} -800 -250 0 1 {name=M15 L=0.5 W=81.9 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
N -820 -250 -850 -250 {lab=VSS}
C {lab_pin.sym} -850 -250 0 0 {name=l28 sig_type=std_logic lab=VSS}
N -820 -220 -820 -40 {lab=VSS}
N -480 -460 -640 -460 {lab=XA}
N -640 -460 -780 -460 {lab=XA}
N -780 -460 -780 -250 {lab=XA}
C {lab_pin.sym} -780 -460 0 0 {name=l29 sig_type=std_logic lab=XA}
T {output source, gate is the CM control, scaled with M15 so the 1/6 replica in bias still holds} -1080 -610 0 0 0.2 0.2 {}
T {output driver, nine fingers so gm2 keeps the second pole with the 6 pF output cap} -1080 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -640 -490 0 0 {name=R1 W=2 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -660 -490 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 -550 2 0 {name=C1 W=54.77 L=54.77 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -640 -520 0 0 {name=l31 sig_type=std_logic lab=ZA}
N -640 -580 -640 -600 {lab=OUTP}
N -640 -600 -740 -600 {lab=OUTP}
N -740 -600 -740 -560 {lab=OUTP}
N -740 -560 -820 -560 {lab=OUTP}
T {Miller cap, 6 pF sets the hold noise band, 6.5 pF rings past 0.02 % at ss_cold} -700 -670 0 0 0.2 0.2 {}
T {nulling resistor, shortened with the wider driver, zero above the second pole} -700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -960 -350 0 0 {name=C3 W=54.77 L=54.77 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -820 -380 -960 -380 {lab=OUTP}
N -960 -320 -960 -40 {lab=VSS}
C {lab_pin.sym} -960 -380 0 0 {name=l32 sig_type=std_logic lab=OUTP}
T {output cap, 6 pF limits the output-stage noise band, 7 pF rings past 0.02 % at ss_hot} -1080 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -620 0 1 {name=M12 L=1 W=75 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
N 480 -650 480 -700 {lab=VDD}
N 480 -620 450 -620 {lab=VDD}
C {lab_pin.sym} 450 -620 0 0 {name=l33 sig_type=std_logic lab=VDD}
N 520 -620 560 -620 {lab=PBIAS}
C {lab_pin.sym} 560 -620 0 1 {name=l34 sig_type=std_logic lab=PBIAS}
N 480 -590 480 -570 {lab=TB}
C {sky130_fd_pr/pfet_01v8.sym} 500 -540 0 1 {name=M14 L=0.5 W=120 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
N 480 -540 450 -540 {lab=VDD}
C {lab_pin.sym} 450 -540 0 0 {name=l35 sig_type=std_logic lab=VDD}
N 520 -540 560 -540 {lab=PCAS}
C {lab_pin.sym} 560 -540 0 1 {name=l36 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 480 -570 0 0 {name=l37 sig_type=std_logic lab=TB}
N 480 -510 480 -460 {lab=XB}
N 480 -460 480 -420 {lab=XB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -390 0 1 {name=M10 L=0.5 W=30 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 -390 560 -390 {lab=NCAS}
C {lab_pin.sym} 560 -390 0 1 {name=l38 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 480 -390 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 480 -360 480 -320 {lab=FB}
N 480 -320 480 -280 {lab=FB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 1 {name=M4 L=2 W=40.56 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 -250 560 -250 {lab=NBIAS}
C {lab_pin.sym} 560 -250 0 1 {name=l40 sig_type=std_logic lab=NBIAS}
N 480 -250 450 -250 {lab=VSS}
C {lab_pin.sym} 450 -250 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 480 -220 480 -40 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 270 -480 0 1 {name=M2 L=0.35 W=171 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
N 250 -540 250 -510 {lab=TAIL}
N 250 -480 220 -480 {lab=TAIL}
C {lab_pin.sym} 220 -480 0 0 {name=l42 sig_type=std_logic lab=TAIL}
N 290 -480 330 -480 {lab=INN}
C {lab_pin.sym} 330 -480 0 1 {name=l43 sig_type=std_logic lab=INN}
N 250 -450 250 -320 {lab=FB}
N 250 -320 330 -320 {lab=FB}
N 330 -320 400 -320 {lab=FB}
N 400 -320 480 -320 {lab=FB}
C {lab_pin.sym} 250 -320 0 0 {name=l44 sig_type=std_logic lab=FB}
C {sky130_fd_pr/nfet_01v8.sym} 420 -250 0 1 {name=M8 L=2 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
N 400 -320 400 -280 {lab=FB}
N 440 -250 440 -200 {lab=SENSEB}
C {lab_pin.sym} 440 -200 0 1 {name=l45 sig_type=std_logic lab=SENSEB}
N 400 -220 400 -40 {lab=VSS}
C {lab_pin.sym} 400 -250 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 -250 0 1 {name=M7 L=2 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
N 330 -320 330 -280 {lab=FB}
N 370 -250 370 -160 {lab=SENSEA}
C {lab_pin.sym} 370 -160 0 1 {name=l47 sig_type=std_logic lab=SENSEA}
N 330 -220 330 -40 {lab=VSS}
C {lab_pin.sym} 330 -250 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 -620 0 1 {name=M18 L=0.5 W=163.8 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
N 820 -650 820 -700 {lab=VDD}
N 820 -620 790 -620 {lab=VDD}
C {lab_pin.sym} 790 -620 0 0 {name=l49 sig_type=std_logic lab=VDD}
N 860 -620 900 -620 {lab=CMC}
C {lab_pin.sym} 900 -620 0 1 {name=l50 sig_type=std_logic lab=CMC}
N 820 -590 820 -560 {lab=OUTN}
N 820 -560 820 -380 {lab=OUTN}
N 820 -380 820 -280 {lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=M16 L=0.5 W=81.9 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
N 820 -250 850 -250 {lab=VSS}
C {lab_pin.sym} 850 -250 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 820 -220 820 -40 {lab=VSS}
N 480 -460 640 -460 {lab=XB}
N 640 -460 780 -460 {lab=XB}
N 780 -460 780 -250 {lab=XB}
C {lab_pin.sym} 780 -460 0 1 {name=l52 sig_type=std_logic lab=XB}
C {sky130_fd_pr/res_high_po.sym} 640 -490 0 1 {name=R2 W=2 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 -490 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -550 2 1 {name=C2 W=54.77 L=54.77 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 -520 0 1 {name=l54 sig_type=std_logic lab=ZB}
N 640 -580 640 -600 {lab=OUTN}
N 640 -600 740 -600 {lab=OUTN}
N 740 -600 740 -560 {lab=OUTN}
N 740 -560 820 -560 {lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -350 0 1 {name=C4 W=54.77 L=54.77 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 820 -380 960 -380 {lab=OUTN}
N 960 -320 960 -40 {lab=VSS}
C {lab_pin.sym} 960 -380 0 1 {name=l55 sig_type=std_logic lab=OUTN}
