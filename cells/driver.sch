v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/driver_sch.py from its device table, edit the table and run it again} 0 -220 0 0 0.25 0.25 {}
T {high-side gate driver} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=WAKE}
C {ipin.sym} -400 80 0 0 {name=p3 lab=RANGE}
C {ipin.sym} -400 120 0 0 {name=p4 lab=OPP}
C {ipin.sym} -400 160 0 0 {name=p5 lab=TERM}
C {opin.sym} -400 200 0 0 {name=p6 lab=GF}
C {opin.sym} -400 240 0 0 {name=p7 lab=GS}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {input stage, the comparator's load} 0 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 80 0 0 {name=MP1 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 110 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=VDD}
T {low Vt, inb rises early on the turn-off edge} 150 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 80 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 80 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 520 50 0 1 {name=l6 lab=inb}
C {lab_pin.sym} 520 110 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 80 0 1 {name=l8 lab=VSS}
T {low Vt, inb falls early on the turn-on edge} 650 70 0 0 0.2 0.2 {}
T {wake buffer} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MP2 W=2 L=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l9 lab=WAKE}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=sleep}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
T {low Vt, holds the pass gates at start-up} 150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 320 0 0 {name=l13 lab=WAKE}
C {lab_pin.sym} 520 290 0 1 {name=l14 lab=sleep}
C {lab_pin.sym} 520 350 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 320 0 1 {name=l16 lab=VSS}
T {static, small input} 650 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 320 0 0 {name=l17 lab=sleep}
C {lab_pin.sym} 1020 290 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1020 350 0 1 {name=l19 lab=awake}
C {lab_pin.sym} 1020 320 0 1 {name=l20 lab=VDD}
T {static, gating and pass pfets} 1150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 320 0 0 {name=MN3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 320 0 0 {name=l21 lab=sleep}
C {lab_pin.sym} 1520 290 0 1 {name=l22 lab=awake}
C {lab_pin.sym} 1520 350 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 320 0 1 {name=l24 lab=VSS}
T {holds awake against the pass pfet channel at start-up} 1650 310 0 0 0.2 0.2 {}
T {range decode, fast high and hold_n low when awake} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MP4 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l25 lab=RANGE}
C {lab_pin.sym} 20 530 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 590 0 1 {name=l27 lab=fast_n}
C {lab_pin.sym} 20 560 0 1 {name=l28 lab=VDD}
T {static} 150 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 560 0 0 {name=MP5 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 560 0 0 {name=l29 lab=awake}
C {lab_pin.sym} 520 530 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 520 590 0 1 {name=l31 lab=fast_n}
C {lab_pin.sym} 520 560 0 1 {name=l32 lab=VDD}
T {static} 650 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 560 0 0 {name=l33 lab=RANGE}
C {lab_pin.sym} 1020 530 0 1 {name=l34 lab=fast_n}
C {lab_pin.sym} 1020 590 0 1 {name=l35 lab=fast_mid}
C {lab_pin.sym} 1020 560 0 1 {name=l36 lab=VSS}
T {static} 1150 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 560 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 560 0 0 {name=l37 lab=awake}
C {lab_pin.sym} 1520 530 0 1 {name=l38 lab=fast_mid}
C {lab_pin.sym} 1520 590 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 560 0 1 {name=l40 lab=VSS}
T {static} 1650 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 560 0 0 {name=MP16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 560 0 0 {name=l41 lab=fast_n}
C {lab_pin.sym} 2020 530 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2020 590 0 1 {name=l43 lab=fast}
C {lab_pin.sym} 2020 560 0 1 {name=l44 lab=VDD}
T {static, gates the F stacks} 2150 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 560 0 0 {name=MN16 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 560 0 0 {name=l45 lab=fast_n}
C {lab_pin.sym} 2520 530 0 1 {name=l46 lab=fast}
C {lab_pin.sym} 2520 590 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2520 560 0 1 {name=l48 lab=VSS}
T {holds fast low against coupling at start-up} 2650 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 560 0 0 {name=MP18 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 560 0 0 {name=l49 lab=RANGE}
C {lab_pin.sym} 3020 530 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 3020 590 0 1 {name=l51 lab=range_n}
C {lab_pin.sym} 3020 560 0 1 {name=l52 lab=VDD}
T {static} 3150 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 560 0 0 {name=MN18 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 560 0 0 {name=l53 lab=RANGE}
C {lab_pin.sym} 3520 530 0 1 {name=l54 lab=range_n}
C {lab_pin.sym} 3520 590 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 3520 560 0 1 {name=l56 lab=VSS}
T {static} 3650 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 560 0 0 {name=MP19 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 560 0 0 {name=l57 lab=range_n}
C {lab_pin.sym} 4020 530 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 4020 590 0 1 {name=l59 lab=hold_n}
C {lab_pin.sym} 4020 560 0 1 {name=l60 lab=VDD}
T {static} 4150 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 560 0 0 {name=MP20 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 560 0 0 {name=l61 lab=awake}
C {lab_pin.sym} 4520 530 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 4520 590 0 1 {name=l63 lab=hold_n}
C {lab_pin.sym} 4520 560 0 1 {name=l64 lab=VDD}
T {static} 4650 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 560 0 0 {name=MN19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 560 0 0 {name=l65 lab=range_n}
C {lab_pin.sym} 5020 530 0 1 {name=l66 lab=hold_n}
C {lab_pin.sym} 5020 590 0 1 {name=l67 lab=hold_mid}
C {lab_pin.sym} 5020 560 0 1 {name=l68 lab=VSS}
T {static} 5150 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 560 0 0 {name=MN20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 560 0 0 {name=l69 lab=awake}
C {lab_pin.sym} 5520 530 0 1 {name=l70 lab=hold_mid}
C {lab_pin.sym} 5520 590 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 5520 560 0 1 {name=l72 lab=VSS}
T {static} 5650 550 0 0 0.2 0.2 {}
T {shared buffer} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MP6 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l73 lab=inb}
C {lab_pin.sym} 20 770 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 20 830 0 1 {name=l75 lab=in_buf}
C {lab_pin.sym} 20 800 0 1 {name=l76 lab=VDD}
T {turn-on edge} 150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 800 0 0 {name=MN6 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l77 lab=inb}
C {lab_pin.sym} 520 770 0 1 {name=l78 lab=in_buf}
C {lab_pin.sym} 520 830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l80 lab=VSS}
T {turn-off edge, low Vt trips early} 650 790 0 0 0.2 0.2 {}
T {F path, open_f high to turn the F segment off} 0 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MP7 W=14 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l81 lab=in_buf}
C {lab_pin.sym} 20 1010 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 20 1070 0 1 {name=l83 lab=open_f}
C {lab_pin.sym} 20 1040 0 1 {name=l84 lab=VDD}
T {turn-off edge} 150 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1040 0 0 {name=MP8 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1040 0 0 {name=l85 lab=fast}
C {lab_pin.sym} 520 1010 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 520 1070 0 1 {name=l87 lab=open_f}
C {lab_pin.sym} 520 1040 0 1 {name=l88 lab=VDD}
T {static} 650 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1040 0 0 {name=MN7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1040 0 0 {name=l89 lab=in_buf}
C {lab_pin.sym} 1020 1010 0 1 {name=l90 lab=open_f}
C {lab_pin.sym} 1020 1070 0 1 {name=l91 lab=open_f_mid}
C {lab_pin.sym} 1020 1040 0 1 {name=l92 lab=VSS}
T {series pair, turn-on edge} 1150 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1040 0 0 {name=MN8 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1040 0 0 {name=l93 lab=fast}
C {lab_pin.sym} 1520 1010 0 1 {name=l94 lab=open_f_mid}
C {lab_pin.sym} 1520 1070 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 1040 0 1 {name=l96 lab=VSS}
T {series pair, turn-on edge} 1650 1030 0 0 0.2 0.2 {}
T {F pre-drivers, gate_pf high and gate_nf low outside the fast range} 0 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1280 0 0 {name=MP9 W=18 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1280 0 0 {name=l97 lab=open_f}
C {lab_pin.sym} 20 1250 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 20 1310 0 1 {name=l99 lab=gate_pf}
C {lab_pin.sym} 20 1280 0 1 {name=l100 lab=VDD}
T {releases MPF on the turn-on edge} 150 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1280 0 0 {name=MP10 W=4 L=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1280 0 0 {name=l101 lab=fast}
C {lab_pin.sym} 520 1250 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 520 1310 0 1 {name=l103 lab=gate_pf}
C {lab_pin.sym} 520 1280 0 1 {name=l104 lab=VDD}
T {holds MPF off against GF coupling at start-up} 650 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1280 0 0 {name=MN9 W=20 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1280 0 0 {name=l105 lab=open_f}
C {lab_pin.sym} 1020 1250 0 1 {name=l106 lab=gate_pf}
C {lab_pin.sym} 1020 1310 0 1 {name=l107 lab=gate_pf_mid}
C {lab_pin.sym} 1020 1280 0 1 {name=l108 lab=VSS}
T {turn-off edge} 1150 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1280 0 0 {name=MN10 W=32 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1280 0 0 {name=l109 lab=fast}
C {lab_pin.sym} 1520 1250 0 1 {name=l110 lab=gate_pf_mid}
C {lab_pin.sym} 1520 1310 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 1280 0 1 {name=l112 lab=VSS}
T {static, wide to hide the stack} 1650 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1280 0 0 {name=MP11 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1280 0 0 {name=l113 lab=fast_n}
C {lab_pin.sym} 2020 1250 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 2020 1310 0 1 {name=l115 lab=gate_nf_mid}
C {lab_pin.sym} 2020 1280 0 1 {name=l116 lab=VDD}
T {series pair, weak on purpose} 2150 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1280 0 0 {name=MP21 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 1280 0 0 {name=l117 lab=open_f}
C {lab_pin.sym} 2520 1250 0 1 {name=l118 lab=gate_nf_mid}
C {lab_pin.sym} 2520 1310 0 1 {name=l119 lab=gate_nf}
C {lab_pin.sym} 2520 1280 0 1 {name=l120 lab=VDD}
T {series pair, weak on purpose} 2650 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1280 0 0 {name=MN11 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 1280 0 0 {name=l121 lab=open_f}
C {lab_pin.sym} 3020 1250 0 1 {name=l122 lab=gate_nf}
C {lab_pin.sym} 3020 1310 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 3020 1280 0 1 {name=l124 lab=VSS}
T {MNF off before MPF turns on} 3150 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1280 0 0 {name=MN21 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 1280 0 0 {name=l125 lab=fast_n}
C {lab_pin.sym} 3520 1250 0 1 {name=l126 lab=gate_nf}
C {lab_pin.sym} 3520 1310 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 3520 1280 0 1 {name=l128 lab=VSS}
T {holds MNF off outside the fast range} 3650 1270 0 0 0.2 0.2 {}
T {F output stage into about 1.5 pF} 0 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1520 0 0 {name=MPF W=110 L=0.35 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1520 0 0 {name=l129 lab=gate_pf}
C {lab_pin.sym} 20 1490 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 20 1550 0 1 {name=l131 lab=GF}
C {lab_pin.sym} 20 1520 0 1 {name=l132 lab=VDD}
T {low Vt, GF rise from a 0.95 V rail} 150 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1520 0 0 {name=MNF W=24 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1520 0 0 {name=l133 lab=gate_nf}
C {lab_pin.sym} 520 1490 0 1 {name=l134 lab=GF}
C {lab_pin.sym} 520 1550 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 520 1520 0 1 {name=l136 lab=VSS}
T {turn-on edge, small gate load} 650 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1520 0 0 {name=MPK W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1520 0 0 {name=l137 lab=hold_n}
C {lab_pin.sym} 1020 1490 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 1020 1550 0 1 {name=l139 lab=GF}
C {lab_pin.sym} 1020 1520 0 1 {name=l140 lab=VDD}
T {holds GF at VDD in the slow range} 1150 1510 0 0 0.2 0.2 {}
T {S pre-drivers} 0 1660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=MP17 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1760 0 0 {name=l141 lab=in_buf}
C {lab_pin.sym} 20 1730 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 20 1790 0 1 {name=l143 lab=open_s}
C {lab_pin.sym} 20 1760 0 1 {name=l144 lab=VDD}
T {turn-off edge} 150 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1760 0 0 {name=MN17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1760 0 0 {name=l145 lab=in_buf}
C {lab_pin.sym} 520 1730 0 1 {name=l146 lab=open_s}
C {lab_pin.sym} 520 1790 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 520 1760 0 1 {name=l148 lab=VSS}
T {turn-on edge} 650 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1760 0 0 {name=MP12 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1760 0 0 {name=l149 lab=open_s}
C {lab_pin.sym} 1020 1730 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 1020 1790 0 1 {name=l151 lab=gate_ps}
C {lab_pin.sym} 1020 1760 0 1 {name=l152 lab=VDD}
T {L 0.5, leaks less in the slow range} 1150 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1760 0 0 {name=MP13 W=1 L=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1760 0 0 {name=l153 lab=awake}
C {lab_pin.sym} 1520 1730 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 1520 1790 0 1 {name=l155 lab=gate_ps}
C {lab_pin.sym} 1520 1760 0 1 {name=l156 lab=VDD}
T {holds MPS off asleep} 1650 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1760 0 0 {name=MN12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1760 0 0 {name=l157 lab=open_s}
C {lab_pin.sym} 2020 1730 0 1 {name=l158 lab=gate_ps}
C {lab_pin.sym} 2020 1790 0 1 {name=l159 lab=gate_ps_mid}
C {lab_pin.sym} 2020 1760 0 1 {name=l160 lab=VSS}
T {series pair, turn-off edge} 2150 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1760 0 0 {name=MN13 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 1760 0 0 {name=l161 lab=awake}
C {lab_pin.sym} 2520 1730 0 1 {name=l162 lab=gate_ps_mid}
C {lab_pin.sym} 2520 1790 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2520 1760 0 1 {name=l164 lab=VSS}
T {series pair, turn-off edge} 2650 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1760 0 0 {name=MP14 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 1760 0 0 {name=l165 lab=sleep}
C {lab_pin.sym} 3020 1730 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 3020 1790 0 1 {name=l167 lab=gate_ns_mid}
C {lab_pin.sym} 3020 1760 0 1 {name=l168 lab=VDD}
T {series pair, weak, L 0.5 for leakage} 3150 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1760 0 0 {name=MP15 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3480 1760 0 0 {name=l169 lab=open_s}
C {lab_pin.sym} 3520 1730 0 1 {name=l170 lab=gate_ns_mid}
C {lab_pin.sym} 3520 1790 0 1 {name=l171 lab=gate_ns}
C {lab_pin.sym} 3520 1760 0 1 {name=l172 lab=VDD}
T {series pair, weak, L 0.5 for leakage} 3650 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1760 0 0 {name=MN14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3980 1760 0 0 {name=l173 lab=open_s}
C {lab_pin.sym} 4020 1730 0 1 {name=l174 lab=gate_ns}
C {lab_pin.sym} 4020 1790 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 4020 1760 0 1 {name=l176 lab=VSS}
T {MNS off before MPS turns on} 4150 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1760 0 0 {name=MN15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 1760 0 0 {name=l177 lab=sleep}
C {lab_pin.sym} 4520 1730 0 1 {name=l178 lab=gate_ns}
C {lab_pin.sym} 4520 1790 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 4520 1760 0 1 {name=l180 lab=VSS}
T {holds MNS off asleep} 4650 1750 0 0 0.2 0.2 {}
T {S output stage into about 40 fF} 0 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MPS W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l181 lab=gate_ps}
C {lab_pin.sym} 20 1970 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 20 2030 0 1 {name=l183 lab=GS}
C {lab_pin.sym} 20 2000 0 1 {name=l184 lab=VDD}
T {low Vt, GS rise from a 0.95 V rail} 150 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2000 0 0 {name=MNS W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2000 0 0 {name=l185 lab=gate_ns}
C {lab_pin.sym} 520 1970 0 1 {name=l186 lab=GS}
C {lab_pin.sym} 520 2030 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 520 2000 0 1 {name=l188 lab=VSS}
T {turn-on edge} 650 1990 0 0 0.2 0.2 {}
T {pass switches to OPP while asleep} 0 2140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2240 0 0 {name=MNPF W=16 L=0.35 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2240 0 0 {name=l189 lab=sleep}
C {lab_pin.sym} 20 2210 0 1 {name=l190 lab=GF}
C {lab_pin.sym} 20 2270 0 1 {name=l191 lab=OPP}
C {lab_pin.sym} 20 2240 0 1 {name=l192 lab=VSS}
T {low Vt, L 0.35 passes more and leaks less} 150 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2240 0 0 {name=MPPF W=64 L=0.7 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2240 0 0 {name=l193 lab=awake}
C {lab_pin.sym} 520 2210 0 1 {name=l194 lab=OPP}
C {lab_pin.sym} 520 2270 0 1 {name=l195 lab=GF}
C {lab_pin.sym} 520 2240 0 1 {name=l196 lab=VDD}
T {passes a high OPP, L 0.7 for low leakage} 650 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2240 0 0 {name=MNPS W=1 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 2240 0 0 {name=l197 lab=sleep}
C {lab_pin.sym} 1020 2210 0 1 {name=l198 lab=GS}
C {lab_pin.sym} 1020 2270 0 1 {name=l199 lab=OPP}
C {lab_pin.sym} 1020 2240 0 1 {name=l200 lab=VSS}
T {low Vt, the S gate is 25 times smaller} 1150 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2240 0 0 {name=MPPS W=3 L=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 2240 0 0 {name=l201 lab=awake}
C {lab_pin.sym} 1520 2210 0 1 {name=l202 lab=OPP}
C {lab_pin.sym} 1520 2270 0 1 {name=l203 lab=GS}
C {lab_pin.sym} 1520 2240 0 1 {name=l204 lab=VDD}
T {low Vt, the S gate is 25 times smaller} 1650 2230 0 0 0.2 0.2 {}
T {start-up pull-down to OPP, driven from the own coil terminal} 0 2380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2480 0 0 {name=MPB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2480 0 0 {name=l205 lab=WAKE}
C {lab_pin.sym} 20 2450 0 1 {name=l206 lab=TERM}
C {lab_pin.sym} 20 2510 0 1 {name=l207 lab=boost}
C {lab_pin.sym} 20 2480 0 1 {name=l208 lab=VDD}
T {lifts boost to TERM while WAKE is low} 150 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2480 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2480 0 0 {name=l209 lab=WAKE}
C {lab_pin.sym} 520 2450 0 1 {name=l210 lab=boost}
C {lab_pin.sym} 520 2510 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 520 2480 0 1 {name=l212 lab=VSS}
T {holds boost low once awake} 650 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2480 0 0 {name=MNBF W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2480 0 0 {name=l213 lab=boost}
C {lab_pin.sym} 1020 2450 0 1 {name=l214 lab=GF}
C {lab_pin.sym} 1020 2510 0 1 {name=l215 lab=OPP}
C {lab_pin.sym} 1020 2480 0 1 {name=l216 lab=VSS}
T {closes F on a rail too low for the pass gates} 1150 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2480 0 0 {name=MNBS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2480 0 0 {name=l217 lab=boost}
C {lab_pin.sym} 1520 2450 0 1 {name=l218 lab=GS}
C {lab_pin.sym} 1520 2510 0 1 {name=l219 lab=OPP}
C {lab_pin.sym} 1520 2480 0 1 {name=l220 lab=VSS}
T {the same for S} 1650 2470 0 0 0.2 0.2 {}
T {estimated route loads, 0.1 fF per um} 0 2620 0 0 0.3 0.3 {}
C {capa.sym} 0 2720 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 2690 0 0 {name=l221 lab=inb}
C {lab_pin.sym} 0 2750 0 0 {name=l222 lab=VSS}
C {capa.sym} 200 2720 0 0 {name=C2 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 200 2690 0 0 {name=l223 lab=open_s}
C {lab_pin.sym} 200 2750 0 0 {name=l224 lab=VSS}
C {capa.sym} 400 2720 0 0 {name=C3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 400 2690 0 0 {name=l225 lab=sleep}
C {lab_pin.sym} 400 2750 0 0 {name=l226 lab=VSS}
C {capa.sym} 600 2720 0 0 {name=C4 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 600 2690 0 0 {name=l227 lab=awake}
C {lab_pin.sym} 600 2750 0 0 {name=l228 lab=VSS}
C {capa.sym} 800 2720 0 0 {name=C5 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 800 2690 0 0 {name=l229 lab=in_buf}
C {lab_pin.sym} 800 2750 0 0 {name=l230 lab=VSS}
C {capa.sym} 1000 2720 0 0 {name=C6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1000 2690 0 0 {name=l231 lab=open_f}
C {lab_pin.sym} 1000 2750 0 0 {name=l232 lab=VSS}
C {capa.sym} 1200 2720 0 0 {name=C7 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1200 2690 0 0 {name=l233 lab=fast}
C {lab_pin.sym} 1200 2750 0 0 {name=l234 lab=VSS}
C {capa.sym} 1400 2720 0 0 {name=C8 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 1400 2690 0 0 {name=l235 lab=gate_pf}
C {lab_pin.sym} 1400 2750 0 0 {name=l236 lab=VSS}
C {capa.sym} 1600 2720 0 0 {name=C9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1600 2690 0 0 {name=l237 lab=gate_nf}
C {lab_pin.sym} 1600 2750 0 0 {name=l238 lab=VSS}
C {capa.sym} 1800 2720 0 0 {name=C10 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1800 2690 0 0 {name=l239 lab=hold_n}
C {lab_pin.sym} 1800 2750 0 0 {name=l240 lab=VSS}
C {capa.sym} 2000 2720 0 0 {name=C11 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2000 2690 0 0 {name=l241 lab=gate_ps}
C {lab_pin.sym} 2000 2750 0 0 {name=l242 lab=VSS}
C {capa.sym} 2200 2720 0 0 {name=C12 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2200 2690 0 0 {name=l243 lab=gate_ns}
C {lab_pin.sym} 2200 2750 0 0 {name=l244 lab=VSS}
C {capa.sym} 2400 2720 0 0 {name=C13 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2400 2690 0 0 {name=l245 lab=boost}
C {lab_pin.sym} 2400 2750 0 0 {name=l246 lab=VSS}
C {capa.sym} 2600 2720 0 0 {name=C14 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 2600 2690 0 0 {name=l247 lab=GF}
C {lab_pin.sym} 2600 2750 0 0 {name=l248 lab=VSS}
C {capa.sym} 2800 2720 0 0 {name=C15 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 2800 2690 0 0 {name=l249 lab=GS}
C {lab_pin.sym} 2800 2750 0 0 {name=l250 lab=VSS}
