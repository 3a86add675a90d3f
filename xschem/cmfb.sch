v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -460 0 -400 {lab=CMC}
N 0 -400 0 -280 {lab=CMC}
N -760 -60 -640 -60 {lab=VCM}
N -520 -60 520 -60 {lab=VCM}
N 0 -120 0 -100 {lab=VCMB}
N -760 -400 -640 -400 {lab=OUTP}
N -640 -400 -520 -400 {lab=OUTP}
N -520 -400 -190 -400 {lab=OUTP}
N -640 -400 -640 -370 {lab=OUTP}
N -520 -400 -520 -370 {lab=OUTP}
N -640 -310 -640 -280 {lab=AP}
N -520 -310 -520 -280 {lab=AP}
N -640 -250 -640 -280 {lab=AP}
N -520 -250 -520 -280 {lab=AP}
N -640 -280 -520 -280 {lab=AP}
N -520 -280 -440 -280 {lab=AP}
N -440 -280 -390 -280 {lab=AP}
N -330 -280 -300 -280 {lab=RP}
N -300 -280 -250 -280 {lab=RP}
N -250 -280 -170 -280 {lab=RP}
N -250 -250 -250 -280 {lab=RP}
N -130 -400 0 -400 {lab=CMC}
N -110 -280 0 -280 {lab=CMC}
N -640 -190 -640 -60 {lab=VCM}
N -520 -190 -520 -60 {lab=VCM}
N -640 -60 -520 -60 {lab=VCM}
N -250 -190 -250 -120 {lab=VCMB}
N -250 -120 0 -120 {lab=VCMB}
N 760 -400 640 -400 {lab=OUTN}
N 640 -400 520 -400 {lab=OUTN}
N 520 -400 190 -400 {lab=OUTN}
N 640 -400 640 -370 {lab=OUTN}
N 520 -400 520 -370 {lab=OUTN}
N 640 -310 640 -280 {lab=AN}
N 520 -310 520 -280 {lab=AN}
N 640 -250 640 -280 {lab=AN}
N 520 -250 520 -280 {lab=AN}
N 640 -280 520 -280 {lab=AN}
N 520 -280 440 -280 {lab=AN}
N 440 -280 390 -280 {lab=AN}
N 330 -280 300 -280 {lab=RN}
N 300 -280 250 -280 {lab=RN}
N 250 -280 170 -280 {lab=RN}
N 250 -250 250 -280 {lab=RN}
N 130 -400 0 -400 {lab=CMC}
N 110 -280 0 -280 {lab=CMC}
N 640 -190 640 -60 {lab=VCM}
N 520 -190 520 -60 {lab=VCM}
N 640 -60 520 -60 {lab=VCM}
N 250 -190 250 -120 {lab=VCMB}
N 250 -120 0 -120 {lab=VCMB}
C {iopin.sym} -760 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -760 -570 0 1 {name=p2 lab=VSS}
C {ipin.sym} -760 -400 0 0 {name=p3 lab=OUTP}
C {ipin.sym} 760 -400 0 1 {name=p4 lab=OUTN}
C {ipin.sym} -760 -60 0 0 {name=p5 lab=VCM}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=VCMB}
C {opin.sym} 0 -460 0 0 {name=p7 lab=CMC}
C {ipin.sym} -760 -540 0 0 {name=p8 lab=PH1}
C {ipin.sym} -760 -510 0 0 {name=p9 lab=PH1B}
C {ipin.sym} -760 -480 0 0 {name=p10 lab=PH2}
C {ipin.sym} -760 -450 0 0 {name=p11 lab=PH2B}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -400 1 0 {name=C1 W=12.25 L=12.25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 -280 1 0 {name=C3 W=12.25 L=12.25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -660 -340 2 1 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -340 0 1 {name=M6 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -660 -220 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -220 2 0 {name=M2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -270 -220 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 -260 3 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -400 3 1 {name=C2 W=12.25 L=12.25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -280 3 1 {name=C4 W=12.25 L=12.25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -340 2 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -340 0 0 {name=M14 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -220 0 1 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -220 2 1 {name=M10 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 270 -220 0 1 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -260 1 1 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -340 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} -640 -340 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -480 -340 0 1 {name=l3 lab=PH1B}
C {lab_pin.sym} -520 -340 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -680 -220 0 0 {name=l5 lab=PH2}
C {lab_pin.sym} -640 -220 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -480 -220 0 1 {name=l7 lab=PH2B}
C {lab_pin.sym} -520 -220 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -290 -220 0 0 {name=l9 lab=PH2}
C {lab_pin.sym} -250 -220 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -140 -240 3 0 {name=l11 lab=PH1}
C {lab_pin.sym} -140 -280 1 0 {name=l12 lab=VSS}
C {lab_wire.sym} -440 -280 0 0 {name=l13 lab=AP}
C {lab_wire.sym} -300 -280 0 0 {name=l14 lab=RP}
C {lab_pin.sym} 680 -340 0 1 {name=l15 lab=PH1}
C {lab_pin.sym} 640 -340 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 480 -340 0 0 {name=l17 lab=PH1B}
C {lab_pin.sym} 520 -340 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 680 -220 0 1 {name=l19 lab=PH2}
C {lab_pin.sym} 640 -220 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 480 -220 0 0 {name=l21 lab=PH2B}
C {lab_pin.sym} 520 -220 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 290 -220 0 1 {name=l23 lab=PH2}
C {lab_pin.sym} 250 -220 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 140 -240 1 1 {name=l25 lab=PH1}
C {lab_pin.sym} 140 -280 3 1 {name=l26 lab=VSS}
C {lab_wire.sym} 440 -280 0 1 {name=l27 lab=AN}
C {lab_wire.sym} 300 -280 0 1 {name=l28 lab=RN}
T {sense caps, bottom plate on the output, large against switch charge} -440 -450 0 0 0.2 0.2 {}
T {refresh caps equal to the sense caps, halve the CM error each cycle} -420 -350 0 0 0.2 0.2 {}
T {Minimum nfet alone, because switch charge here lands on CMC.} -230 -170 0 0 0.2 0.2 {}
T {VCMB never rises high enough to need a pfet.} -230 -150 0 0 0.2 0.2 {}
T {Transmission gates in lvt, plain devices are off near mid-rail at 1.62 V.} -740 -40 0 0 0.2 0.2 {}
T {The pfets at the lvt pfet's shortest length and twice the nfets' width, for their lower mobility.} -740 -20 0 0 0.2 0.2 {}
T {The N half mirrors the P half.} 200 -560 0 0 0.2 0.2 {}
