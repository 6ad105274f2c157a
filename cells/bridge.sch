v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bridge} -300 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=ACP}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=ACN}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=GP1F}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=GP1S}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=GP2F}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=GP2S}
T {F: 8 ohm at tt, 15 ohm at ss_cold with the gate at 0 V. L 0.18 leaks 200 times less than 0.15 at ff_hot} -60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1F W=700 L=0.18 nf=70 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=GP1F}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=ACP}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VOUT}
T {S: slow-range switch, 229 ohm at tt (209 extracted). L 0.16 keeps it over 200} 140 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP1S W=20 L=0.16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l5 lab=GP1S}
C {lab_pin.sym} 220 -330 0 1 {name=l6 lab=ACP}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=VOUT}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP2F W=700 L=0.18 nf=70 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l9 lab=GP2F}
C {lab_pin.sym} 420 -330 0 1 {name=l10 lab=ACN}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=VOUT}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP2S W=20 L=0.16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l13 lab=GP2S}
C {lab_pin.sym} 620 -330 0 1 {name=l14 lab=ACN}
C {lab_pin.sym} 620 -270 0 1 {name=l15 lab=VOUT}
C {lab_pin.sym} 620 -300 0 1 {name=l16 lab=VOUT}
T {low side: 3.3 ohm at tt, gate driven by the other terminal} -60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=300 L=0.15 nf=30 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=ACN}
C {lab_pin.sym} 20 -30 0 1 {name=l18 lab=ACP}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2 W=300 L=0.15 nf=30 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=ACP}
C {lab_pin.sym} 420 -30 0 1 {name=l22 lab=ACN}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=VSS}
