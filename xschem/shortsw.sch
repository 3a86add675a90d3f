v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 0 220 0 {lab=OUTP}
N 220 0 400 0 {lab=OUTP}
N 400 0 620 0 {lab=OUTP}
N 620 0 800 0 {lab=OUTP}
N 60 60 220 60 {lab=OUTN}
N 220 60 400 60 {lab=OUTN}
N 400 60 620 60 {lab=OUTN}
N 620 60 800 60 {lab=OUTN}
C {iopin.sym} -120 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -120 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} 60 0 0 1 {name=p3 lab=OUTP}
C {iopin.sym} 60 60 0 1 {name=p4 lab=OUTN}
C {ipin.sym} -120 -120 0 0 {name=p5 lab=PH1}
C {ipin.sym} -120 -80 0 0 {name=p6 lab=PH1B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 30 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 30 2 0 {name=M2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 30 0 0 {name=M3 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 30 2 0 {name=M4 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l1 lab=PH1}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 440 30 0 1 {name=l3 lab=PH1}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 580 30 0 0 {name=l5 lab=PH1B}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 840 30 0 1 {name=l7 lab=PH1B}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=VDD}
T {M1, M2 lvt,\nset 1.3 kohm at ss_cold} 160 100 0 0 0.2 0.2 {}
T {M3, M4 lvt,\noffset the nfet charge} 580 100 0 0 0.2 0.2 {}
T {Each half is drawn twice, once in each direction, so that both outputs see the same diffusion and charge.} 60 -60 0 0 0.2 0.2 {}

