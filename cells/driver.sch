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
T {input stage, fixed by the comparator load} 0 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 110 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=VDD}
T {load the comparator sees} 150 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 80 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 520 50 0 1 {name=l6 lab=inb}
C {lab_pin.sym} 520 110 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 80 0 1 {name=l8 lab=VSS}
T {load the comparator sees} 650 70 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 320 0 0 {name=l21 lab=sleep}
C {lab_pin.sym} 1520 290 0 1 {name=l22 lab=awake}
C {lab_pin.sym} 1520 350 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 320 0 1 {name=l24 lab=VSS}
T {static, gating and pass pfets} 1650 310 0 0 0.2 0.2 {}
T {range decode, fast_n low in the fast range} 0 460 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 560 0 0 {name=MP16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 560 0 0 {name=l41 lab=fast_n}
C {lab_pin.sym} 2020 530 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2020 590 0 1 {name=l43 lab=fast}
C {lab_pin.sym} 2020 560 0 1 {name=l44 lab=VDD}
T {static} 2150 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 560 0 0 {name=MN16 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 560 0 0 {name=l45 lab=fast_n}
C {lab_pin.sym} 2520 530 0 1 {name=l46 lab=fast}
C {lab_pin.sym} 2520 590 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2520 560 0 1 {name=l48 lab=VSS}
T {static} 2650 550 0 0 0.2 0.2 {}
T {F path: open_f high to turn the F segment off} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l49 lab=inb}
C {lab_pin.sym} 20 770 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=in_buf}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=VDD}
T {turn-on edge} 150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MN6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l53 lab=inb}
C {lab_pin.sym} 520 770 0 1 {name=l54 lab=in_buf}
C {lab_pin.sym} 520 830 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l56 lab=VSS}
T {turn-off edge, keeps inb load low} 650 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MP7 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l57 lab=in_buf}
C {lab_pin.sym} 1020 770 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1020 830 0 1 {name=l59 lab=open_f}
C {lab_pin.sym} 1020 800 0 1 {name=l60 lab=VDD}
T {turn-off edge, drives 35 um of gates} 1150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MP8 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 800 0 0 {name=l61 lab=fast}
C {lab_pin.sym} 1520 770 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1520 830 0 1 {name=l63 lab=open_f}
C {lab_pin.sym} 1520 800 0 1 {name=l64 lab=VDD}
T {static} 1650 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MN7 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l65 lab=in_buf}
C {lab_pin.sym} 2020 770 0 1 {name=l66 lab=open_f}
C {lab_pin.sym} 2020 830 0 1 {name=l67 lab=open_f_mid}
C {lab_pin.sym} 2020 800 0 1 {name=l68 lab=VSS}
T {series pair, turn-on edge} 2150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=MN8 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 800 0 0 {name=l69 lab=fast}
C {lab_pin.sym} 2520 770 0 1 {name=l70 lab=open_f_mid}
C {lab_pin.sym} 2520 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2520 800 0 1 {name=l72 lab=VSS}
T {series pair, turn-on edge} 2650 790 0 0 0.2 0.2 {}
T {F pre-drivers, split gates for tri-state and skew} 0 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MP9 W=14 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l73 lab=open_f}
C {lab_pin.sym} 20 1010 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 20 1070 0 1 {name=l75 lab=gate_pf}
C {lab_pin.sym} 20 1040 0 1 {name=l76 lab=VDD}
T {fast release of MPF on turn-on} 150 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1040 0 0 {name=MP10 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1040 0 0 {name=l77 lab=awake}
C {lab_pin.sym} 520 1010 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 520 1070 0 1 {name=l79 lab=gate_pf}
C {lab_pin.sym} 520 1040 0 1 {name=l80 lab=VDD}
T {holds MPF off asleep} 650 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1040 0 0 {name=MN9 W=14 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1040 0 0 {name=l81 lab=open_f}
C {lab_pin.sym} 1020 1010 0 1 {name=l82 lab=gate_pf}
C {lab_pin.sym} 1020 1070 0 1 {name=l83 lab=gate_pf_mid}
C {lab_pin.sym} 1020 1040 0 1 {name=l84 lab=VSS}
T {turn-off edge, MPF is 7 times wider} 1150 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1040 0 0 {name=MN10 W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1040 0 0 {name=l85 lab=awake}
C {lab_pin.sym} 1520 1010 0 1 {name=l86 lab=gate_pf_mid}
C {lab_pin.sym} 1520 1070 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 1040 0 1 {name=l88 lab=VSS}
T {static, wide to hide the stack} 1650 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1040 0 0 {name=MP11 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1040 0 0 {name=l89 lab=open_f}
C {lab_pin.sym} 2020 1010 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 2020 1070 0 1 {name=l91 lab=gate_nf}
C {lab_pin.sym} 2020 1040 0 1 {name=l92 lab=VDD}
T {weak, MNF turns on after MPF is off} 2150 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1040 0 0 {name=MN11 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1040 0 0 {name=l93 lab=open_f}
C {lab_pin.sym} 2520 1010 0 1 {name=l94 lab=gate_nf}
C {lab_pin.sym} 2520 1070 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2520 1040 0 1 {name=l96 lab=VSS}
T {strong, MNF off before MPF turns on} 2650 1030 0 0 0.2 0.2 {}
T {F output stage into about 1 pF} 0 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MPF W=100 L=0.15 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1280 0 0 {name=l97 lab=gate_pf}
C {lab_pin.sym} 20 1250 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 20 1310 0 1 {name=l99 lab=GF}
C {lab_pin.sym} 20 1280 0 1 {name=l100 lab=VDD}
T {GF rise about 0.1 ns at tt, FO about 5} 150 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1280 0 0 {name=MNF W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1280 0 0 {name=l101 lab=gate_nf}
C {lab_pin.sym} 520 1250 0 1 {name=l102 lab=GF}
C {lab_pin.sym} 520 1310 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 520 1280 0 1 {name=l104 lab=VSS}
T {turn-on edge may be slower} 650 1270 0 0 0.2 0.2 {}
T {S pre-drivers} 0 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1520 0 0 {name=MP17 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1520 0 0 {name=l105 lab=in_buf}
C {lab_pin.sym} 20 1490 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 20 1550 0 1 {name=l107 lab=open_s}
C {lab_pin.sym} 20 1520 0 1 {name=l108 lab=VDD}
T {S branch taken off inb to unload it} 150 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1520 0 0 {name=MN17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1520 0 0 {name=l109 lab=in_buf}
C {lab_pin.sym} 520 1490 0 1 {name=l110 lab=open_s}
C {lab_pin.sym} 520 1550 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 520 1520 0 1 {name=l112 lab=VSS}
T {S branch taken off inb to unload it} 650 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1520 0 0 {name=MP12 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1520 0 0 {name=l113 lab=open_s}
C {lab_pin.sym} 1020 1490 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1020 1550 0 1 {name=l115 lab=gate_ps}
C {lab_pin.sym} 1020 1520 0 1 {name=l116 lab=VDD}
T {fast release of MPS} 1150 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1520 0 0 {name=MP13 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1520 0 0 {name=l117 lab=awake}
C {lab_pin.sym} 1520 1490 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1520 1550 0 1 {name=l119 lab=gate_ps}
C {lab_pin.sym} 1520 1520 0 1 {name=l120 lab=VDD}
T {holds MPS off asleep} 1650 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1520 0 0 {name=MN12 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1520 0 0 {name=l121 lab=open_s}
C {lab_pin.sym} 2020 1490 0 1 {name=l122 lab=gate_ps}
C {lab_pin.sym} 2020 1550 0 1 {name=l123 lab=gate_ps_mid}
C {lab_pin.sym} 2020 1520 0 1 {name=l124 lab=VSS}
T {series pair, turn-off edge} 2150 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1520 0 0 {name=MN13 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1520 0 0 {name=l125 lab=awake}
C {lab_pin.sym} 2520 1490 0 1 {name=l126 lab=gate_ps_mid}
C {lab_pin.sym} 2520 1550 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2520 1520 0 1 {name=l128 lab=VSS}
T {static, wider to hide the stack} 2650 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1520 0 0 {name=MP14 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1520 0 0 {name=l129 lab=sleep}
C {lab_pin.sym} 3020 1490 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 3020 1550 0 1 {name=l131 lab=gate_ns_mid}
C {lab_pin.sym} 3020 1520 0 1 {name=l132 lab=VDD}
T {series pair, weak on purpose} 3150 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1520 0 0 {name=MP15 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 1520 0 0 {name=l133 lab=open_s}
C {lab_pin.sym} 3520 1490 0 1 {name=l134 lab=gate_ns_mid}
C {lab_pin.sym} 3520 1550 0 1 {name=l135 lab=gate_ns}
C {lab_pin.sym} 3520 1520 0 1 {name=l136 lab=VDD}
T {series pair, weak on purpose} 3650 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1520 0 0 {name=MN14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1520 0 0 {name=l137 lab=open_s}
C {lab_pin.sym} 4020 1490 0 1 {name=l138 lab=gate_ns}
C {lab_pin.sym} 4020 1550 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 4020 1520 0 1 {name=l140 lab=VSS}
T {MNS off before MPS turns on} 4150 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1520 0 0 {name=MN15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 1520 0 0 {name=l141 lab=sleep}
C {lab_pin.sym} 4520 1490 0 1 {name=l142 lab=gate_ns}
C {lab_pin.sym} 4520 1550 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 4520 1520 0 1 {name=l144 lab=VSS}
T {holds MNS off asleep} 4650 1510 0 0 0.2 0.2 {}
T {S output stage into about 40 fF} 0 1660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MPS W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1760 0 0 {name=l145 lab=gate_ps}
C {lab_pin.sym} 20 1730 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 20 1790 0 1 {name=l147 lab=GS}
C {lab_pin.sym} 20 1760 0 1 {name=l148 lab=VDD}
T {FO about 4 into the S gate} 150 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1760 0 0 {name=MNS W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1760 0 0 {name=l149 lab=gate_ns}
C {lab_pin.sym} 520 1730 0 1 {name=l150 lab=GS}
C {lab_pin.sym} 520 1790 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 520 1760 0 1 {name=l152 lab=VSS}
T {turn-on edge may be slower} 650 1750 0 0 0.2 0.2 {}
T {pass switches to OPP while asleep} 0 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MNPF W=16 L=0.35 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l153 lab=sleep}
C {lab_pin.sym} 20 1970 0 1 {name=l154 lab=GF}
C {lab_pin.sym} 20 2030 0 1 {name=l155 lab=OPP}
C {lab_pin.sym} 20 2000 0 1 {name=l156 lab=VSS}
T {low Vt, L 0.35 passes more and leaks less} 150 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2000 0 0 {name=MPPF W=64 L=0.7 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2000 0 0 {name=l157 lab=awake}
C {lab_pin.sym} 520 1970 0 1 {name=l158 lab=OPP}
C {lab_pin.sym} 520 2030 0 1 {name=l159 lab=GF}
C {lab_pin.sym} 520 2000 0 1 {name=l160 lab=VDD}
T {passes a high OPP, L 0.7 for low leakage} 650 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2000 0 0 {name=MNPS W=1 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 2000 0 0 {name=l161 lab=sleep}
C {lab_pin.sym} 1020 1970 0 1 {name=l162 lab=GS}
C {lab_pin.sym} 1020 2030 0 1 {name=l163 lab=OPP}
C {lab_pin.sym} 1020 2000 0 1 {name=l164 lab=VSS}
T {low Vt, the S gate is 25 times smaller} 1150 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2000 0 0 {name=MPPS W=3 L=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 2000 0 0 {name=l165 lab=awake}
C {lab_pin.sym} 1520 1970 0 1 {name=l166 lab=OPP}
C {lab_pin.sym} 1520 2030 0 1 {name=l167 lab=GS}
C {lab_pin.sym} 1520 2000 0 1 {name=l168 lab=VDD}
T {low Vt, the S gate is 25 times smaller} 1650 1990 0 0 0.2 0.2 {}
T {start-up pull-down to OPP, driven from the own coil terminal} 0 2140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=MPB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2240 0 0 {name=l169 lab=WAKE}
C {lab_pin.sym} 20 2210 0 1 {name=l170 lab=TERM}
C {lab_pin.sym} 20 2270 0 1 {name=l171 lab=boost}
C {lab_pin.sym} 20 2240 0 1 {name=l172 lab=VDD}
T {lifts boost to TERM while WAKE is low} 150 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2240 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2240 0 0 {name=l173 lab=WAKE}
C {lab_pin.sym} 520 2210 0 1 {name=l174 lab=boost}
C {lab_pin.sym} 520 2270 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 520 2240 0 1 {name=l176 lab=VSS}
T {holds boost low once awake} 650 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2240 0 0 {name=MNBF W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2240 0 0 {name=l177 lab=boost}
C {lab_pin.sym} 1020 2210 0 1 {name=l178 lab=GF}
C {lab_pin.sym} 1020 2270 0 1 {name=l179 lab=OPP}
C {lab_pin.sym} 1020 2240 0 1 {name=l180 lab=VSS}
T {closes F on a rail too low for the pass gates} 1150 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2240 0 0 {name=MNBS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2240 0 0 {name=l181 lab=boost}
C {lab_pin.sym} 1520 2210 0 1 {name=l182 lab=GS}
C {lab_pin.sym} 1520 2270 0 1 {name=l183 lab=OPP}
C {lab_pin.sym} 1520 2240 0 1 {name=l184 lab=VSS}
T {the same for S} 1650 2230 0 0 0.2 0.2 {}
T {estimated route loads, 0.1 fF per um} 0 2380 0 0 0.3 0.3 {}
C {capa.sym} 0 2480 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 2450 0 0 {name=l185 lab=inb}
C {lab_pin.sym} 0 2510 0 0 {name=l186 lab=VSS}
C {capa.sym} 200 2480 0 0 {name=C2 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 200 2450 0 0 {name=l187 lab=open_s}
C {lab_pin.sym} 200 2510 0 0 {name=l188 lab=VSS}
C {capa.sym} 400 2480 0 0 {name=C3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 400 2450 0 0 {name=l189 lab=sleep}
C {lab_pin.sym} 400 2510 0 0 {name=l190 lab=VSS}
C {capa.sym} 600 2480 0 0 {name=C4 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 600 2450 0 0 {name=l191 lab=awake}
C {lab_pin.sym} 600 2510 0 0 {name=l192 lab=VSS}
C {capa.sym} 800 2480 0 0 {name=C5 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 800 2450 0 0 {name=l193 lab=in_buf}
C {lab_pin.sym} 800 2510 0 0 {name=l194 lab=VSS}
C {capa.sym} 1000 2480 0 0 {name=C6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1000 2450 0 0 {name=l195 lab=open_f}
C {lab_pin.sym} 1000 2510 0 0 {name=l196 lab=VSS}
C {capa.sym} 1200 2480 0 0 {name=C7 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1200 2450 0 0 {name=l197 lab=fast}
C {lab_pin.sym} 1200 2510 0 0 {name=l198 lab=VSS}
C {capa.sym} 1400 2480 0 0 {name=C8 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 1400 2450 0 0 {name=l199 lab=gate_pf}
C {lab_pin.sym} 1400 2510 0 0 {name=l200 lab=VSS}
C {capa.sym} 1600 2480 0 0 {name=C9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1600 2450 0 0 {name=l201 lab=gate_nf}
C {lab_pin.sym} 1600 2510 0 0 {name=l202 lab=VSS}
C {capa.sym} 1800 2480 0 0 {name=C10 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1800 2450 0 0 {name=l203 lab=gate_ps}
C {lab_pin.sym} 1800 2510 0 0 {name=l204 lab=VSS}
C {capa.sym} 2000 2480 0 0 {name=C11 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2000 2450 0 0 {name=l205 lab=gate_ns}
C {lab_pin.sym} 2000 2510 0 0 {name=l206 lab=VSS}
C {capa.sym} 2200 2480 0 0 {name=C12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2200 2450 0 0 {name=l207 lab=boost}
C {lab_pin.sym} 2200 2510 0 0 {name=l208 lab=VSS}
C {capa.sym} 2400 2480 0 0 {name=C13 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 2400 2450 0 0 {name=l209 lab=GF}
C {lab_pin.sym} 2400 2510 0 0 {name=l210 lab=VSS}
C {capa.sym} 2600 2480 0 0 {name=C14 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 2600 2450 0 0 {name=l211 lab=GS}
C {lab_pin.sym} 2600 2510 0 0 {name=l212 lab=VSS}
