v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/comparator_sch.py from its device table, edit the table and run it again} 0 -220 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -320 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=RANGE}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=NB}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MRI1P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=RANGE}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=RL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {low Vt, static} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MRI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=RANGE}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=RL}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {minimum, static} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MRI2P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=RL}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=RH}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {regular Vt, off in the slow range, low leakage at ff_hot} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRI2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=RL}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=RH}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {minimum, static} 1180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MOKP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=NOKB}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
T {off, leaks far more than MOKN} 1580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MOKN W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=NOKB}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {NB unit, long for low leakage} 1980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MR1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=BP}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=RS}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=VSS}
T {two NB units in series, 0.12 uA} -20 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MR2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 420 220 0 1 {name=l30 lab=RS}
C {lab_pin.sym} 420 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l32 lab=VSS}
T {lower half of the series pair} 380 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 250 0 0 {name=MP0 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l33 lab=BP}
C {lab_pin.sym} 820 220 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 820 280 0 1 {name=l35 lab=DR0}
C {lab_pin.sym} 820 250 0 1 {name=l36 lab=VDD}
T {PMOS unit, 1 um2 for matching, L 1 for low leakage at ff_hot} 780 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=MP0C W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l37 lab=VCP}
C {lab_pin.sym} 1220 220 0 1 {name=l38 lab=DR0}
C {lab_pin.sym} 1220 280 0 1 {name=l39 lab=BP}
C {lab_pin.sym} 1220 250 0 1 {name=l40 lab=VDD}
T {copies the VSD of the folding sources} 1180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MRF W=1 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 1620 220 0 1 {name=l42 lab=RFD}
C {lab_pin.sym} 1620 280 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 250 0 1 {name=l44 lab=VSS}
T {4 NB units, 1 uA} 1580 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 250 0 0 {name=MSF W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 250 0 0 {name=l45 lab=RH}
C {lab_pin.sym} 2020 220 0 1 {name=l46 lab=BPF}
C {lab_pin.sym} 2020 280 0 1 {name=l47 lab=RFD}
C {lab_pin.sym} 2020 250 0 1 {name=l48 lab=VSS}
T {drain switch, on in the fast range} 1980 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MPF0A W=1 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l49 lab=BPF}
C {lab_pin.sym} 20 470 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=FM}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=VDD}
T {MPF0, upper pair: 2 x 2 units at 1 uA, W/L of one unit, 4 times its area, half the spread of BPF} -20 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MPF0B W=1 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l53 lab=BPF}
C {lab_pin.sym} 420 470 0 1 {name=l54 lab=FM}
C {lab_pin.sym} 420 530 0 1 {name=l55 lab=DRF}
C {lab_pin.sym} 420 500 0 1 {name=l56 lab=VDD}
T {MPF0, lower pair in series with the upper; a unit copy carries about 17% more} 380 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=MPFC W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l57 lab=VCP}
C {lab_pin.sym} 820 470 0 1 {name=l58 lab=DRF}
C {lab_pin.sym} 820 530 0 1 {name=l59 lab=BPF}
C {lab_pin.sym} 820 500 0 1 {name=l60 lab=VDD}
T {copies the VSD of the folding sources} 780 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MPFOFF W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l61 lab=RH}
C {lab_pin.sym} 1220 470 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1220 530 0 1 {name=l63 lab=BPF}
C {lab_pin.sym} 1220 500 0 1 {name=l64 lab=VDD}
T {holds BPF at VDD in the slow range} 1180 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 500 0 0 {name=MPFN W=1 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l65 lab=BPF}
C {lab_pin.sym} 1620 470 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1620 530 0 1 {name=l67 lab=DRN}
C {lab_pin.sym} 1620 500 0 1 {name=l68 lab=VDD}
T {4 units, 4 uA into the tail diode, a quarter of the mismatch of one unit} 1580 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 500 0 0 {name=MPFNC W=2 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 500 0 0 {name=l69 lab=VCP}
C {lab_pin.sym} 2020 470 0 1 {name=l70 lab=DRN}
C {lab_pin.sym} 2020 530 0 1 {name=l71 lab=VBNF}
C {lab_pin.sym} 2020 500 0 1 {name=l72 lab=VDD}
T {4 units like MPFN, so that MPFN has the VSD of MPF0} 1980 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=MNF0 W=1 L=1 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l73 lab=VBNF}
C {lab_pin.sym} 20 720 0 1 {name=l74 lab=VBNF}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=VSS}
T {tail diode, 4 units at 1 uA, so the tail stays below MP1F and MP2F together in mismatch} -20 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MNFOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l77 lab=RL}
C {lab_pin.sym} 420 720 0 1 {name=l78 lab=VBNF}
C {lab_pin.sym} 420 780 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 750 0 1 {name=l80 lab=VSS}
T {holds VBNF at VSS in the slow range} 380 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MTS W=1 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l81 lab=NB}
C {lab_pin.sym} 820 720 0 1 {name=l82 lab=TAIL}
C {lab_pin.sym} 820 780 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 750 0 1 {name=l84 lab=VSS}
T {2 NB units, 0.5 uA in both ranges} 780 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 750 0 0 {name=MTF W=1 L=1 nf=1 mult=38 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l85 lab=VBNF}
C {lab_pin.sym} 1220 720 0 1 {name=l86 lab=TAIL}
C {lab_pin.sym} 1220 780 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l88 lab=VSS}
T {38 units at 1 uA, IC of M2 above 7, low Vt for headroom at 0.95 V} 1180 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=M1 W=0.93 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 750 0 0 {name=l89 lab=INP}
C {lab_pin.sym} 1620 720 0 1 {name=l90 lab=D1}
C {lab_pin.sym} 1620 780 0 1 {name=l91 lab=TAIL}
C {lab_pin.sym} 1620 750 0 1 {name=l92 lab=VSS}
T {3 fingers of the common-centroid pair, IC under 0.1 in the slow range} 1580 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=M2 W=0.93 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 750 0 0 {name=l93 lab=INN}
C {lab_pin.sym} 2020 720 0 1 {name=l94 lab=D2}
C {lab_pin.sym} 2020 780 0 1 {name=l95 lab=TAIL}
C {lab_pin.sym} 2020 750 0 1 {name=l96 lab=VSS}
T {4 fingers, W ratio 4/3 sets the deliberate offset} 1980 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MCL W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l97 lab=RH}
C {lab_pin.sym} 20 970 0 1 {name=l98 lab=D1}
C {lab_pin.sym} 20 1030 0 1 {name=l99 lab=D2}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=VSS}
T {fast range only, holds the idle side's folding node near the tail, off near balance} -20 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MP1C W=1 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l101 lab=BP}
C {lab_pin.sym} 420 970 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 420 1030 0 1 {name=l103 lab=D1}
C {lab_pin.sym} 420 1000 0 1 {name=l104 lab=VDD}
T {4 units, 0.5 uA, 0.25 uA folded in the slow range} 380 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=MP2C W=1 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l105 lab=BP}
C {lab_pin.sym} 820 970 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 820 1030 0 1 {name=l107 lab=D2}
C {lab_pin.sym} 820 1000 0 1 {name=l108 lab=VDD}
T {matches MP1C} 780 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MP1F W=1 L=1 nf=1 mult=32 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l109 lab=BPF}
C {lab_pin.sym} 1220 970 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1220 1030 0 1 {name=l111 lab=D1}
C {lab_pin.sym} 1220 1000 0 1 {name=l112 lab=VDD}
T {32 units, 11 more than MP2F, early turn-off at ss and -40 C} 1180 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=MP2F W=1 L=1 nf=1 mult=21 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l113 lab=BPF}
C {lab_pin.sym} 1620 970 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1620 1030 0 1 {name=l115 lab=D2}
C {lab_pin.sym} 1620 1000 0 1 {name=l116 lab=VDD}
T {21 units, near M2 with both inputs at VDD} 1580 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1000 0 0 {name=MP1E W=1 L=1 nf=1 mult=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1000 0 0 {name=l117 lab=BPF}
C {lab_pin.sym} 2020 970 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 2020 1030 0 1 {name=l119 lab=E1}
C {lab_pin.sym} 2020 1000 0 1 {name=l120 lab=VDD}
T {20 units more into D1 while OUT is high, so M1 never empties the fold} 1980 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1250 0 0 {name=MP2E W=1 L=1 nf=1 mult=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1250 0 0 {name=l121 lab=BPF}
C {lab_pin.sym} 20 1220 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 20 1280 0 1 {name=l123 lab=E2}
C {lab_pin.sym} 20 1250 0 1 {name=l124 lab=VDD}
T {matches MP1E, so the boost cancels at X and moves no threshold} -20 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1250 0 0 {name=MSE1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1250 0 0 {name=l125 lab=Z}
C {lab_pin.sym} 420 1220 0 1 {name=l126 lab=E1}
C {lab_pin.sym} 420 1280 0 1 {name=l127 lab=B1}
C {lab_pin.sym} 420 1250 0 1 {name=l128 lab=VDD}
T {closed while Z is low, no added delay} 380 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1250 0 0 {name=MSE2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1250 0 0 {name=l129 lab=Z}
C {lab_pin.sym} 820 1220 0 1 {name=l130 lab=E2}
C {lab_pin.sym} 820 1280 0 1 {name=l131 lab=B2}
C {lab_pin.sym} 820 1250 0 1 {name=l132 lab=VDD}
T {matches MSE1} 780 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1250 0 0 {name=MSR1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1250 0 0 {name=l133 lab=RL}
C {lab_pin.sym} 1220 1220 0 1 {name=l134 lab=B1}
C {lab_pin.sym} 1220 1280 0 1 {name=l135 lab=D1}
C {lab_pin.sym} 1220 1250 0 1 {name=l136 lab=VDD}
T {fast range only, keeps E1 off the slow folding node} 1180 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1250 0 0 {name=MSR2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1250 0 0 {name=l137 lab=RL}
C {lab_pin.sym} 1620 1220 0 1 {name=l138 lab=B2}
C {lab_pin.sym} 1620 1280 0 1 {name=l139 lab=D2}
C {lab_pin.sym} 1620 1250 0 1 {name=l140 lab=VDD}
T {matches MSR1} 1580 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1250 0 0 {name=MC1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1250 0 0 {name=l141 lab=VCP}
C {lab_pin.sym} 2020 1220 0 1 {name=l142 lab=D1}
C {lab_pin.sym} 2020 1280 0 1 {name=l143 lab=C1}
C {lab_pin.sym} 2020 1250 0 1 {name=l144 lab=VDD}
T {low Vt, W 2 keeps its VSG below MCB} 1980 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MC2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l145 lab=VCP}
C {lab_pin.sym} 20 1470 0 1 {name=l146 lab=D2}
C {lab_pin.sym} 20 1530 0 1 {name=l147 lab=X}
C {lab_pin.sym} 20 1500 0 1 {name=l148 lab=VDD}
T {matches MC1} -20 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MCB W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l149 lab=VCP}
C {lab_pin.sym} 420 1470 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 420 1530 0 1 {name=l151 lab=VCP}
C {lab_pin.sym} 420 1500 0 1 {name=l152 lab=VDD}
T {narrow and long, VSG well above that of MC1} 380 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MCBN1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l153 lab=NB}
C {lab_pin.sym} 820 1470 0 1 {name=l154 lab=VCP}
C {lab_pin.sym} 820 1530 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l156 lab=VSS}
T {long, about 0.06 uA} 780 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MCBN2 W=1 L=1 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l157 lab=NB}
C {lab_pin.sym} 1220 1470 0 1 {name=l158 lab=VCD}
C {lab_pin.sym} 1220 1530 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l160 lab=VSS}
T {adds 1.5 uA in the fast range, so that VCP gives the folding sources their saturation} 1180 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1500 0 0 {name=MSC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l161 lab=RH}
C {lab_pin.sym} 1620 1470 0 1 {name=l162 lab=VCP}
C {lab_pin.sym} 1620 1530 0 1 {name=l163 lab=VCD}
C {lab_pin.sym} 1620 1500 0 1 {name=l164 lab=VSS}
T {drain switch, on in the fast range} 1580 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1500 0 0 {name=MN3 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l165 lab=C1}
C {lab_pin.sym} 2020 1470 0 1 {name=l166 lab=C1}
C {lab_pin.sym} 2020 1530 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l168 lab=VSS}
T {low Vt, C1 stays below D1 at 0.95 V, L 1 for matching} 1980 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1750 0 0 {name=MN4 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1750 0 0 {name=l169 lab=C1}
C {lab_pin.sym} 20 1720 0 1 {name=l170 lab=X}
C {lab_pin.sym} 20 1780 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 20 1750 0 1 {name=l172 lab=VSS}
T {matches MN3} -20 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1750 0 0 {name=MI2P W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1750 0 0 {name=l173 lab=X}
C {lab_pin.sym} 420 1720 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 420 1780 0 1 {name=l175 lab=Z}
C {lab_pin.sym} 420 1750 0 1 {name=l176 lab=VDD}
T {low Vt, half the former width for a light X} 380 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1750 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1750 0 0 {name=l177 lab=X}
C {lab_pin.sym} 820 1720 0 1 {name=l178 lab=Z}
C {lab_pin.sym} 820 1780 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 820 1750 0 1 {name=l180 lab=VSS}
T {minimum, X carries a few fF} 780 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1750 0 0 {name=MNO1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1750 0 0 {name=l181 lab=Z}
C {lab_pin.sym} 1220 1720 0 1 {name=l182 lab=OUT}
C {lab_pin.sym} 1220 1780 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1220 1750 0 1 {name=l184 lab=VSS}
T {fast turn-off edge into the driver} 1180 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1750 0 0 {name=MNO2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1750 0 0 {name=l185 lab=NOKB}
C {lab_pin.sym} 1620 1720 0 1 {name=l186 lab=OUT}
C {lab_pin.sym} 1620 1780 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1620 1750 0 1 {name=l188 lab=VSS}
T {holds OUT low without bias} 1580 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1750 0 0 {name=MPO1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1750 0 0 {name=l189 lab=NOKB}
C {lab_pin.sym} 2020 1720 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 2020 1780 0 1 {name=l191 lab=NO1}
C {lab_pin.sym} 2020 1750 0 1 {name=l192 lab=VDD}
T {series pair, low Vt for turn-on at 0.95 V} 1980 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MPO2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l193 lab=Z}
C {lab_pin.sym} 20 1970 0 1 {name=l194 lab=NO1}
C {lab_pin.sym} 20 2030 0 1 {name=l195 lab=OUT}
C {lab_pin.sym} 20 2000 0 1 {name=l196 lab=VDD}
T {off while OUT is low, L 0.5 for low leakage, light load on Z} -20 2050 0 0 0.2 0.2 {}
