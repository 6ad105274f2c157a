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
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=in_vdd}
C {lab_pin.sym} 20 110 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=VDD}
T {low Vt, inb rises early on the turn-off edge} 150 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 80 0 0 {name=MP1H W=12 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 80 0 0 {name=l5 lab=range_n}
C {lab_pin.sym} 520 50 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 520 110 0 1 {name=l7 lab=in_vdd}
C {lab_pin.sym} 520 80 0 1 {name=l8 lab=VDD}
T {header, cuts MP1's leakage in the slow range} 650 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 80 0 0 {name=MP1S W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 80 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 1020 50 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 1020 110 0 1 {name=l11 lab=inb}
C {lab_pin.sym} 1020 80 0 1 {name=l12 lab=VDD}
T {L 0.5, lifts inb alone in the slow range} 1150 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 80 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 80 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 1520 50 0 1 {name=l14 lab=inb}
C {lab_pin.sym} 1520 110 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 80 0 1 {name=l16 lab=VSS}
T {low Vt, inb falls early on the turn-on edge} 1650 70 0 0 0.2 0.2 {}
T {wake buffer} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MP2 W=2 L=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l17 lab=WAKE}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 20 350 0 1 {name=l19 lab=sleep}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=VDD}
T {low Vt, holds the pass gates at start-up} 150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 320 0 0 {name=l21 lab=WAKE}
C {lab_pin.sym} 520 290 0 1 {name=l22 lab=sleep}
C {lab_pin.sym} 520 350 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 320 0 1 {name=l24 lab=VSS}
T {static, small input} 650 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 320 0 0 {name=MP3 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 320 0 0 {name=l25 lab=sleep}
C {lab_pin.sym} 1020 290 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1020 350 0 1 {name=l27 lab=awake}
C {lab_pin.sym} 1020 320 0 1 {name=l28 lab=VDD}
T {low Vt, enables the output stages within 1 ns at 0.96 V} 1150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 320 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 320 0 0 {name=l29 lab=sleep}
C {lab_pin.sym} 1520 290 0 1 {name=l30 lab=awake}
C {lab_pin.sym} 1520 350 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 320 0 1 {name=l32 lab=VSS}
T {holds awake low at a 0.5 V rail} 1650 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 320 0 0 {name=MP32 W=1 L=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 320 0 0 {name=l33 lab=awake}
C {lab_pin.sym} 2020 290 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 2020 350 0 1 {name=l35 lab=sleep_s1}
C {lab_pin.sym} 2020 320 0 1 {name=l36 lab=VDD}
T {S enable chain, as deep as IN to open_s and one more} 2150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 320 0 0 {name=MN32 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 320 0 0 {name=l37 lab=awake}
C {lab_pin.sym} 2520 290 0 1 {name=l38 lab=sleep_s1}
C {lab_pin.sym} 2520 350 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2520 320 0 1 {name=l40 lab=VSS}
T {small input} 2650 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 320 0 0 {name=MP33 W=0.5 L=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 320 0 0 {name=l41 lab=sleep_s1}
C {lab_pin.sym} 3020 290 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 3020 350 0 1 {name=l43 lab=awake_s1}
C {lab_pin.sym} 3020 320 0 1 {name=l44 lab=VDD}
T {L 0.7, rises slower than MP6 in the IN path} 3150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 320 0 0 {name=MN33 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3480 320 0 0 {name=l45 lab=sleep_s1}
C {lab_pin.sym} 3520 290 0 1 {name=l46 lab=awake_s1}
C {lab_pin.sym} 3520 350 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 3520 320 0 1 {name=l48 lab=VSS}
T {holds awake_s1 low at a 0.5 V rail} 3650 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 320 0 0 {name=MP34 W=1 L=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3980 320 0 0 {name=l49 lab=awake_s1}
C {lab_pin.sym} 4020 290 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 4020 350 0 1 {name=l51 lab=sleep_s}
C {lab_pin.sym} 4020 320 0 1 {name=l52 lab=VDD}
T {static} 4150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 320 0 0 {name=MN34 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4480 320 0 0 {name=l53 lab=awake_s1}
C {lab_pin.sym} 4520 290 0 1 {name=l54 lab=sleep_s}
C {lab_pin.sym} 4520 350 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 4520 320 0 1 {name=l56 lab=VSS}
T {small input} 4650 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 320 0 0 {name=MP35 W=0.5 L=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4980 320 0 0 {name=l57 lab=sleep_s}
C {lab_pin.sym} 5020 290 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 5020 350 0 1 {name=l59 lab=awake_s}
C {lab_pin.sym} 5020 320 0 1 {name=l60 lab=VDD}
T {L 0.7, open_s has followed IN by the time MPS may lift GS} 5150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5500 320 0 0 {name=MN35 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5480 320 0 0 {name=l61 lab=sleep_s}
C {lab_pin.sym} 5520 290 0 1 {name=l62 lab=awake_s}
C {lab_pin.sym} 5520 350 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 5520 320 0 1 {name=l64 lab=VSS}
T {holds awake_s low at a 0.5 V rail} 5650 310 0 0 0.2 0.2 {}
T {release delay, the start-up devices let go after the output stages are live} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 560 0 0 {name=MP30 W=1 L=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l65 lab=awake}
C {lab_pin.sym} 20 530 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 590 0 1 {name=l67 lab=release_n}
C {lab_pin.sym} 20 560 0 1 {name=l68 lab=VDD}
T {holds release_n high at a 0.5 V rail} 150 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 560 0 0 {name=MN30 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 560 0 0 {name=l69 lab=awake}
C {lab_pin.sym} 520 530 0 1 {name=l70 lab=release_n}
C {lab_pin.sym} 520 590 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 520 560 0 1 {name=l72 lab=VSS}
T {L 1, slow fall into MC30} 650 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=MC30 W=12 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 560 0 0 {name=l73 lab=release_n}
C {lab_pin.sym} 1020 530 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1020 590 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 560 0 1 {name=l76 lab=VSS}
T {gate capacitor, release 13 ns after WAKE at ss_cold and 0.965 V} 1150 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 560 0 0 {name=MP31 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 560 0 0 {name=l77 lab=release_n}
C {lab_pin.sym} 1520 530 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1520 590 0 1 {name=l79 lab=release}
C {lab_pin.sym} 1520 560 0 1 {name=l80 lab=VDD}
T {drives the gates of MPH1 and MPH3} 1650 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 560 0 0 {name=MN31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 560 0 0 {name=l81 lab=release_n}
C {lab_pin.sym} 2020 530 0 1 {name=l82 lab=release}
C {lab_pin.sym} 2020 590 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2020 560 0 1 {name=l84 lab=VSS}
T {holds release low at a 0.5 V rail} 2150 550 0 0 0.2 0.2 {}
T {range decode, fast high and hold_n low when awake} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP4 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l85 lab=RANGE}
C {lab_pin.sym} 20 770 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 20 830 0 1 {name=l87 lab=fast_n}
C {lab_pin.sym} 20 800 0 1 {name=l88 lab=VDD}
T {static} 150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MP5 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l89 lab=awake}
C {lab_pin.sym} 520 770 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 520 830 0 1 {name=l91 lab=fast_n}
C {lab_pin.sym} 520 800 0 1 {name=l92 lab=VDD}
T {static} 650 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l93 lab=RANGE}
C {lab_pin.sym} 1020 770 0 1 {name=l94 lab=fast_n}
C {lab_pin.sym} 1020 830 0 1 {name=l95 lab=fast_mid}
C {lab_pin.sym} 1020 800 0 1 {name=l96 lab=VSS}
T {static} 1150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 800 0 0 {name=l97 lab=awake}
C {lab_pin.sym} 1520 770 0 1 {name=l98 lab=fast_mid}
C {lab_pin.sym} 1520 830 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1520 800 0 1 {name=l100 lab=VSS}
T {static} 1650 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 800 0 0 {name=MP16 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l101 lab=fast_n}
C {lab_pin.sym} 2020 770 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 2020 830 0 1 {name=l103 lab=fast}
C {lab_pin.sym} 2020 800 0 1 {name=l104 lab=VDD}
T {low Vt, the F stage is live soon after WAKE} 2150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 800 0 0 {name=MN16 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 800 0 0 {name=l105 lab=fast_n}
C {lab_pin.sym} 2520 770 0 1 {name=l106 lab=fast}
C {lab_pin.sym} 2520 830 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2520 800 0 1 {name=l108 lab=VSS}
T {holds fast low against coupling at start-up} 2650 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=MP18 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 800 0 0 {name=l109 lab=RANGE}
C {lab_pin.sym} 3020 770 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 3020 830 0 1 {name=l111 lab=range_n}
C {lab_pin.sym} 3020 800 0 1 {name=l112 lab=VDD}
T {static} 3150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 800 0 0 {name=MN18 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 800 0 0 {name=l113 lab=RANGE}
C {lab_pin.sym} 3520 770 0 1 {name=l114 lab=range_n}
C {lab_pin.sym} 3520 830 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 3520 800 0 1 {name=l116 lab=VSS}
T {static} 3650 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 800 0 0 {name=MP19 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 800 0 0 {name=l117 lab=range_n}
C {lab_pin.sym} 4020 770 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 4020 830 0 1 {name=l119 lab=hold_n}
C {lab_pin.sym} 4020 800 0 1 {name=l120 lab=VDD}
T {static} 4150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 800 0 0 {name=MP20 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 800 0 0 {name=l121 lab=awake}
C {lab_pin.sym} 4520 770 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 4520 830 0 1 {name=l123 lab=hold_n}
C {lab_pin.sym} 4520 800 0 1 {name=l124 lab=VDD}
T {static} 4650 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 800 0 0 {name=MN19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 800 0 0 {name=l125 lab=range_n}
C {lab_pin.sym} 5020 770 0 1 {name=l126 lab=hold_n}
C {lab_pin.sym} 5020 830 0 1 {name=l127 lab=hold_mid}
C {lab_pin.sym} 5020 800 0 1 {name=l128 lab=VSS}
T {static} 5150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 800 0 0 {name=MN20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 800 0 0 {name=l129 lab=awake}
C {lab_pin.sym} 5520 770 0 1 {name=l130 lab=hold_mid}
C {lab_pin.sym} 5520 830 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 5520 800 0 1 {name=l132 lab=VSS}
T {static} 5650 790 0 0 0.2 0.2 {}
T {shared buffer} 0 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MP6 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l133 lab=inb}
C {lab_pin.sym} 20 1010 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 20 1070 0 1 {name=l135 lab=in_buf}
C {lab_pin.sym} 20 1040 0 1 {name=l136 lab=VDD}
T {turn-on edge, L 0.5 for slow-range leakage} 150 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1040 0 0 {name=MN6 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1040 0 0 {name=l137 lab=inb}
C {lab_pin.sym} 520 1010 0 1 {name=l138 lab=in_buf}
C {lab_pin.sym} 520 1070 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 520 1040 0 1 {name=l140 lab=VSS}
T {turn-off edge, low Vt trips early} 650 1030 0 0 0.2 0.2 {}
T {F path, open_f high to turn the F segment off} 0 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1280 0 0 {name=MP7 W=14 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1280 0 0 {name=l141 lab=in_buf}
C {lab_pin.sym} 20 1250 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 20 1310 0 1 {name=l143 lab=open_f}
C {lab_pin.sym} 20 1280 0 1 {name=l144 lab=VDD}
T {turn-off edge} 150 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1280 0 0 {name=MP8 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1280 0 0 {name=l145 lab=fast}
C {lab_pin.sym} 520 1250 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 520 1310 0 1 {name=l147 lab=open_f}
C {lab_pin.sym} 520 1280 0 1 {name=l148 lab=VDD}
T {static} 650 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1280 0 0 {name=MP8A W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1280 0 0 {name=l149 lab=armed}
C {lab_pin.sym} 1020 1250 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 1020 1310 0 1 {name=l151 lab=open_f}
C {lab_pin.sym} 1020 1280 0 1 {name=l152 lab=VDD}
T {static} 1150 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1280 0 0 {name=MN7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1280 0 0 {name=l153 lab=in_buf}
C {lab_pin.sym} 1520 1250 0 1 {name=l154 lab=open_f}
C {lab_pin.sym} 1520 1310 0 1 {name=l155 lab=open_f_mid}
C {lab_pin.sym} 1520 1280 0 1 {name=l156 lab=VSS}
T {series stack, turn-on edge} 1650 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1280 0 0 {name=MN8 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1280 0 0 {name=l157 lab=fast}
C {lab_pin.sym} 2020 1250 0 1 {name=l158 lab=open_f_mid}
C {lab_pin.sym} 2020 1310 0 1 {name=l159 lab=open_f_low}
C {lab_pin.sym} 2020 1280 0 1 {name=l160 lab=VSS}
T {series stack, turn-on edge} 2150 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1280 0 0 {name=MN8A W=16 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 1280 0 0 {name=l161 lab=armed}
C {lab_pin.sym} 2520 1250 0 1 {name=l162 lab=open_f_low}
C {lab_pin.sym} 2520 1310 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2520 1280 0 1 {name=l164 lab=VSS}
T {static, wide to hide the stack} 2650 1270 0 0 0.2 0.2 {}
T {F arming, the F segment joins only a closing that starts in the fast range} 0 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1520 0 0 {name=MPA1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1520 0 0 {name=l165 lab=hold_n}
C {lab_pin.sym} 20 1490 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 20 1550 0 1 {name=l167 lab=armed_n}
C {lab_pin.sym} 20 1520 0 1 {name=l168 lab=VDD}
T {disarms F in the slow range, wins over MNA5} 150 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1520 0 0 {name=MNA1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1520 0 0 {name=l169 lab=hold_n}
C {lab_pin.sym} 520 1490 0 1 {name=l170 lab=armed_n}
C {lab_pin.sym} 520 1550 0 1 {name=l171 lab=arm_mid}
C {lab_pin.sym} 520 1520 0 1 {name=l172 lab=VSS}
T {no arming in the slow range} 650 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1520 0 0 {name=MNA2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1520 0 0 {name=l173 lab=inb}
C {lab_pin.sym} 1020 1490 0 1 {name=l174 lab=arm_mid}
C {lab_pin.sym} 1020 1550 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1020 1520 0 1 {name=l176 lab=VSS}
T {arms F while IN is low, small load on inb} 1150 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1520 0 0 {name=MNA3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1520 0 0 {name=l177 lab=sleep}
C {lab_pin.sym} 1520 1490 0 1 {name=l178 lab=arm_mid}
C {lab_pin.sym} 1520 1550 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1520 1520 0 1 {name=l180 lab=VSS}
T {arms F while asleep, so WAKE hands over as before} 1650 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1520 0 0 {name=MPA2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1520 0 0 {name=l181 lab=armed_n}
C {lab_pin.sym} 2020 1490 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 2020 1550 0 1 {name=l183 lab=armed}
C {lab_pin.sym} 2020 1520 0 1 {name=l184 lab=VDD}
T {regular Vt, off in the slow range} 2150 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1520 0 0 {name=MNA4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 1520 0 0 {name=l185 lab=armed_n}
C {lab_pin.sym} 2520 1490 0 1 {name=l186 lab=armed}
C {lab_pin.sym} 2520 1550 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2520 1520 0 1 {name=l188 lab=VSS}
T {static} 2650 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1520 0 0 {name=MPA3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1520 0 0 {name=l189 lab=armed}
C {lab_pin.sym} 3020 1490 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 3020 1550 0 1 {name=l191 lab=armed_n}
C {lab_pin.sym} 3020 1520 0 1 {name=l192 lab=VDD}
T {L 1, keeper} 3150 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1520 0 0 {name=MNA5 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 1520 0 0 {name=l193 lab=armed}
C {lab_pin.sym} 3520 1490 0 1 {name=l194 lab=armed_n}
C {lab_pin.sym} 3520 1550 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 3520 1520 0 1 {name=l196 lab=VSS}
T {L 1, keeper} 3650 1510 0 0 0.2 0.2 {}
T {F pre-drivers, gate_pf high and gate_nf low outside the fast range} 0 1660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=MP9 W=18 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1760 0 0 {name=l197 lab=open_f}
C {lab_pin.sym} 20 1730 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 20 1790 0 1 {name=l199 lab=gate_pf}
C {lab_pin.sym} 20 1760 0 1 {name=l200 lab=VDD}
T {releases MPF on the turn-on edge} 150 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1760 0 0 {name=MP10 W=4 L=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1760 0 0 {name=l201 lab=fast}
C {lab_pin.sym} 520 1730 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 520 1790 0 1 {name=l203 lab=gate_pf}
C {lab_pin.sym} 520 1760 0 1 {name=l204 lab=VDD}
T {holds MPF off against GF coupling at start-up} 650 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1760 0 0 {name=MN9 W=20 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1760 0 0 {name=l205 lab=open_f}
C {lab_pin.sym} 1020 1730 0 1 {name=l206 lab=gate_pf}
C {lab_pin.sym} 1020 1790 0 1 {name=l207 lab=gate_pf_mid}
C {lab_pin.sym} 1020 1760 0 1 {name=l208 lab=VSS}
T {turn-off edge} 1150 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1760 0 0 {name=MN10 W=32 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1760 0 0 {name=l209 lab=fast}
C {lab_pin.sym} 1520 1730 0 1 {name=l210 lab=gate_pf_mid}
C {lab_pin.sym} 1520 1790 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1520 1760 0 1 {name=l212 lab=VSS}
T {static, wide to hide the stack} 1650 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1760 0 0 {name=MP11 W=3 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1760 0 0 {name=l213 lab=fast_n}
C {lab_pin.sym} 2020 1730 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 2020 1790 0 1 {name=l215 lab=gate_nf_mid}
C {lab_pin.sym} 2020 1760 0 1 {name=l216 lab=VDD}
T {series pair, L 0.5, off in the slow range} 2150 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1760 0 0 {name=MP21 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 1760 0 0 {name=l217 lab=open_f}
C {lab_pin.sym} 2520 1730 0 1 {name=l218 lab=gate_nf_mid}
C {lab_pin.sym} 2520 1790 0 1 {name=l219 lab=gate_nf}
C {lab_pin.sym} 2520 1760 0 1 {name=l220 lab=VDD}
T {series pair, weak on purpose} 2650 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1760 0 0 {name=MN11 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 1760 0 0 {name=l221 lab=open_f}
C {lab_pin.sym} 3020 1730 0 1 {name=l222 lab=gate_nf}
C {lab_pin.sym} 3020 1790 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 3020 1760 0 1 {name=l224 lab=VSS}
T {MNF off before MPF turns on} 3150 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1760 0 0 {name=MN21 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 1760 0 0 {name=l225 lab=fast_n}
C {lab_pin.sym} 3520 1730 0 1 {name=l226 lab=gate_nf}
C {lab_pin.sym} 3520 1790 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 3520 1760 0 1 {name=l228 lab=VSS}
T {holds MNF off outside the fast range} 3650 1750 0 0 0.2 0.2 {}
T {F output stage into about 1.5 pF} 0 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MPF W=110 L=0.35 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l229 lab=gate_pf}
C {lab_pin.sym} 20 1970 0 1 {name=l230 lab=VDD}
C {lab_pin.sym} 20 2030 0 1 {name=l231 lab=GF}
C {lab_pin.sym} 20 2000 0 1 {name=l232 lab=VDD}
T {low Vt, GF rise from a 0.95 V rail} 150 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2000 0 0 {name=MNF W=24 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2000 0 0 {name=l233 lab=gate_nf}
C {lab_pin.sym} 520 1970 0 1 {name=l234 lab=GF}
C {lab_pin.sym} 520 2030 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 520 2000 0 1 {name=l236 lab=VSS}
T {turn-on edge, small gate load} 650 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2000 0 0 {name=MPK W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 2000 0 0 {name=l237 lab=hold_n}
C {lab_pin.sym} 1020 1970 0 1 {name=l238 lab=VDD}
C {lab_pin.sym} 1020 2030 0 1 {name=l239 lab=GF}
C {lab_pin.sym} 1020 2000 0 1 {name=l240 lab=VDD}
T {lifts GF within 30 ns once the slow range is set} 1150 1990 0 0 0.2 0.2 {}
T {S pre-drivers} 0 2140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2240 0 0 {name=MP17 W=3 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2240 0 0 {name=l241 lab=in_buf}
C {lab_pin.sym} 20 2210 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 20 2270 0 1 {name=l243 lab=open_s}
C {lab_pin.sym} 20 2240 0 1 {name=l244 lab=VDD}
T {turn-off edge, L 0.5 for slow-range leakage} 150 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2240 0 0 {name=MN17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2240 0 0 {name=l245 lab=in_buf}
C {lab_pin.sym} 520 2210 0 1 {name=l246 lab=open_s}
C {lab_pin.sym} 520 2270 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 520 2240 0 1 {name=l248 lab=VSS}
T {turn-on edge} 650 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2240 0 0 {name=MP12 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 2240 0 0 {name=l249 lab=open_s}
C {lab_pin.sym} 1020 2210 0 1 {name=l250 lab=VDD}
C {lab_pin.sym} 1020 2270 0 1 {name=l251 lab=gate_ps}
C {lab_pin.sym} 1020 2240 0 1 {name=l252 lab=VDD}
T {L 0.5, leaks less in the slow range} 1150 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2240 0 0 {name=MP13 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2240 0 0 {name=l253 lab=awake_s}
C {lab_pin.sym} 1520 2210 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} 1520 2270 0 1 {name=l255 lab=gate_ps}
C {lab_pin.sym} 1520 2240 0 1 {name=l256 lab=VDD}
T {holds MPS off until awake_s, GS is held at VDD anyway} 1650 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2240 0 0 {name=MN12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 2240 0 0 {name=l257 lab=open_s}
C {lab_pin.sym} 2020 2210 0 1 {name=l258 lab=gate_ps}
C {lab_pin.sym} 2020 2270 0 1 {name=l259 lab=gate_ps_mid}
C {lab_pin.sym} 2020 2240 0 1 {name=l260 lab=VSS}
T {series pair, turn-off edge} 2150 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 2240 0 0 {name=MN13 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 2240 0 0 {name=l261 lab=awake_s}
C {lab_pin.sym} 2520 2210 0 1 {name=l262 lab=gate_ps_mid}
C {lab_pin.sym} 2520 2270 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 2520 2240 0 1 {name=l264 lab=VSS}
T {series pair, static once awake} 2650 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 2240 0 0 {name=MP14 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 2240 0 0 {name=l265 lab=sleep}
C {lab_pin.sym} 3020 2210 0 1 {name=l266 lab=VDD}
C {lab_pin.sym} 3020 2270 0 1 {name=l267 lab=gate_ns_mid}
C {lab_pin.sym} 3020 2240 0 1 {name=l268 lab=VDD}
T {series pair, weak, L 0.5 for leakage} 3150 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 2240 0 0 {name=MP15 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3480 2240 0 0 {name=l269 lab=open_s}
C {lab_pin.sym} 3520 2210 0 1 {name=l270 lab=gate_ns_mid}
C {lab_pin.sym} 3520 2270 0 1 {name=l271 lab=gate_ns}
C {lab_pin.sym} 3520 2240 0 1 {name=l272 lab=VDD}
T {series pair, weak, L 0.5 for leakage} 3650 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 2240 0 0 {name=MN14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3980 2240 0 0 {name=l273 lab=open_s}
C {lab_pin.sym} 4020 2210 0 1 {name=l274 lab=gate_ns}
C {lab_pin.sym} 4020 2270 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 4020 2240 0 1 {name=l276 lab=VSS}
T {MNS off before MPS turns on} 4150 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 2240 0 0 {name=MN15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 2240 0 0 {name=l277 lab=sleep}
C {lab_pin.sym} 4520 2210 0 1 {name=l278 lab=gate_ns}
C {lab_pin.sym} 4520 2270 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 4520 2240 0 1 {name=l280 lab=VSS}
T {holds MNS off asleep} 4650 2230 0 0 0.2 0.2 {}
T {S output stage into about 40 fF} 0 2380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2480 0 0 {name=MPS W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2480 0 0 {name=l281 lab=gate_ps}
C {lab_pin.sym} 20 2450 0 1 {name=l282 lab=VDD}
C {lab_pin.sym} 20 2510 0 1 {name=l283 lab=GS}
C {lab_pin.sym} 20 2480 0 1 {name=l284 lab=VDD}
T {low Vt, L 0.5 for slow-range leakage} 150 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2480 0 0 {name=MNS W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2480 0 0 {name=l285 lab=gate_ns}
C {lab_pin.sym} 520 2450 0 1 {name=l286 lab=GS}
C {lab_pin.sym} 520 2510 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 520 2480 0 1 {name=l288 lab=VSS}
T {turn-on edge} 650 2470 0 0 0.2 0.2 {}
T {start-up hold, each gate at VDD while its own terminal is low} 0 2620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2720 0 0 {name=MPH1 W=12 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2720 0 0 {name=l289 lab=release}
C {lab_pin.sym} 20 2690 0 1 {name=l290 lab=VDD}
C {lab_pin.sym} 20 2750 0 1 {name=l291 lab=hold_f_mid}
C {lab_pin.sym} 20 2720 0 1 {name=l292 lab=VDD}
T {off once released, L 0.5 for leakage} 150 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2720 0 0 {name=MPH2 W=12 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2720 0 0 {name=l293 lab=TERM}
C {lab_pin.sym} 520 2690 0 1 {name=l294 lab=hold_f_mid}
C {lab_pin.sym} 520 2750 0 1 {name=l295 lab=GF}
C {lab_pin.sym} 520 2720 0 1 {name=l296 lab=VDD}
T {opens F at a 0.7 V rail within 10 ns} 650 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2720 0 0 {name=MPH3 W=1.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 2720 0 0 {name=l297 lab=release}
C {lab_pin.sym} 1020 2690 0 1 {name=l298 lab=VDD}
C {lab_pin.sym} 1020 2750 0 1 {name=l299 lab=hold_s_mid}
C {lab_pin.sym} 1020 2720 0 1 {name=l300 lab=VDD}
T {off once released} 1150 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2720 0 0 {name=MPH4 W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 2720 0 0 {name=l301 lab=TERM}
C {lab_pin.sym} 1520 2690 0 1 {name=l302 lab=hold_s_mid}
C {lab_pin.sym} 1520 2750 0 1 {name=l303 lab=GS}
C {lab_pin.sym} 1520 2720 0 1 {name=l304 lab=VDD}
T {the S gate is 25 times smaller} 1650 2710 0 0 0.2 0.2 {}
T {start-up pull-down to OPP, driven from the own coil terminal} 0 2860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2960 0 0 {name=MPB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2960 0 0 {name=l305 lab=bgate}
C {lab_pin.sym} 20 2930 0 1 {name=l306 lab=TERM}
C {lab_pin.sym} 20 2990 0 1 {name=l307 lab=boost}
C {lab_pin.sym} 20 2960 0 1 {name=l308 lab=VDD}
T {lifts boost to TERM until released} 150 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2960 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2960 0 0 {name=l309 lab=release}
C {lab_pin.sym} 520 2930 0 1 {name=l310 lab=boost}
C {lab_pin.sym} 520 2990 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 520 2960 0 1 {name=l312 lab=VSS}
T {holds boost low once released} 650 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2960 0 0 {name=MNBF W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2960 0 0 {name=l313 lab=boost}
C {lab_pin.sym} 1020 2930 0 1 {name=l314 lab=GF}
C {lab_pin.sym} 1020 2990 0 1 {name=l315 lab=OPP}
C {lab_pin.sym} 1020 2960 0 1 {name=l316 lab=VSS}
T {closes F while the own terminal is high} 1150 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2960 0 0 {name=MNBS W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2960 0 0 {name=l317 lab=boost}
C {lab_pin.sym} 1520 2930 0 1 {name=l318 lab=GS}
C {lab_pin.sym} 1520 2990 0 1 {name=l319 lab=OPP}
C {lab_pin.sym} 1520 2960 0 1 {name=l320 lab=VSS}
T {L 1, the S gate is 40 times smaller and MPS must win} 1650 2950 0 0 0.2 0.2 {}
T {boost gate, at TERM once released so that MPB stays off on any rail} 0 3100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MPG1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3200 0 0 {name=l321 lab=bgate_n}
C {lab_pin.sym} 20 3170 0 1 {name=l322 lab=TERM}
C {lab_pin.sym} 20 3230 0 1 {name=l323 lab=bgate}
C {lab_pin.sym} 20 3200 0 1 {name=l324 lab=TERM}
T {L 1, follows TERM once released, loses to MNG1} 150 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 3200 0 0 {name=MNG1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 3200 0 0 {name=l325 lab=release_n}
C {lab_pin.sym} 520 3170 0 1 {name=l326 lab=bgate}
C {lab_pin.sym} 520 3230 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 520 3200 0 1 {name=l328 lab=VSS}
T {low Vt, holds bgate low on a 0.5 V rail} 650 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3200 0 0 {name=MPG2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3200 0 0 {name=l329 lab=release}
C {lab_pin.sym} 1020 3170 0 1 {name=l330 lab=TERM}
C {lab_pin.sym} 1020 3230 0 1 {name=l331 lab=bgate_n}
C {lab_pin.sym} 1020 3200 0 1 {name=l332 lab=TERM}
T {keeps MPG1 off until released} 1150 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3200 0 0 {name=MNG2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3200 0 0 {name=l333 lab=release}
C {lab_pin.sym} 1520 3170 0 1 {name=l334 lab=bgate_n}
C {lab_pin.sym} 1520 3230 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 1520 3200 0 1 {name=l336 lab=VSS}
T {wins over MPG2 with TERM above the rail} 1650 3190 0 0 0.2 0.2 {}
T {estimated route loads, 0.1 fF per um} 0 3340 0 0 0.3 0.3 {}
C {capa.sym} 0 3440 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 3410 0 0 {name=l337 lab=inb}
C {lab_pin.sym} 0 3470 0 0 {name=l338 lab=VSS}
C {capa.sym} 200 3440 0 0 {name=C2 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 200 3410 0 0 {name=l339 lab=in_vdd}
C {lab_pin.sym} 200 3470 0 0 {name=l340 lab=VSS}
C {capa.sym} 400 3440 0 0 {name=C3 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 400 3410 0 0 {name=l341 lab=open_s}
C {lab_pin.sym} 400 3470 0 0 {name=l342 lab=VSS}
C {capa.sym} 600 3440 0 0 {name=C4 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 600 3410 0 0 {name=l343 lab=sleep}
C {lab_pin.sym} 600 3470 0 0 {name=l344 lab=VSS}
C {capa.sym} 800 3440 0 0 {name=C5 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 800 3410 0 0 {name=l345 lab=awake}
C {lab_pin.sym} 800 3470 0 0 {name=l346 lab=VSS}
C {capa.sym} 1000 3440 0 0 {name=C6 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1000 3410 0 0 {name=l347 lab=sleep_s1}
C {lab_pin.sym} 1000 3470 0 0 {name=l348 lab=VSS}
C {capa.sym} 1200 3440 0 0 {name=C7 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1200 3410 0 0 {name=l349 lab=awake_s1}
C {lab_pin.sym} 1200 3470 0 0 {name=l350 lab=VSS}
C {capa.sym} 1400 3440 0 0 {name=C8 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1400 3410 0 0 {name=l351 lab=sleep_s}
C {lab_pin.sym} 1400 3470 0 0 {name=l352 lab=VSS}
C {capa.sym} 1600 3440 0 0 {name=C9 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1600 3410 0 0 {name=l353 lab=awake_s}
C {lab_pin.sym} 1600 3470 0 0 {name=l354 lab=VSS}
C {capa.sym} 1800 3440 0 0 {name=C10 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1800 3410 0 0 {name=l355 lab=in_buf}
C {lab_pin.sym} 1800 3470 0 0 {name=l356 lab=VSS}
C {capa.sym} 2000 3440 0 0 {name=C11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2000 3410 0 0 {name=l357 lab=open_f}
C {lab_pin.sym} 2000 3470 0 0 {name=l358 lab=VSS}
C {capa.sym} 2200 3440 0 0 {name=C12 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2200 3410 0 0 {name=l359 lab=fast}
C {lab_pin.sym} 2200 3470 0 0 {name=l360 lab=VSS}
C {capa.sym} 2400 3440 0 0 {name=C13 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 2400 3410 0 0 {name=l361 lab=gate_pf}
C {lab_pin.sym} 2400 3470 0 0 {name=l362 lab=VSS}
C {capa.sym} 2600 3440 0 0 {name=C14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2600 3410 0 0 {name=l363 lab=gate_nf}
C {lab_pin.sym} 2600 3470 0 0 {name=l364 lab=VSS}
C {capa.sym} 2800 3440 0 0 {name=C15 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2800 3410 0 0 {name=l365 lab=hold_n}
C {lab_pin.sym} 2800 3470 0 0 {name=l366 lab=VSS}
C {capa.sym} 3000 3440 0 0 {name=C16 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 3000 3410 0 0 {name=l367 lab=gate_ps}
C {lab_pin.sym} 3000 3470 0 0 {name=l368 lab=VSS}
C {capa.sym} 3200 3440 0 0 {name=C17 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 3200 3410 0 0 {name=l369 lab=gate_ns}
C {lab_pin.sym} 3200 3470 0 0 {name=l370 lab=VSS}
C {capa.sym} 3400 3440 0 0 {name=C18 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 3400 3410 0 0 {name=l371 lab=boost}
C {lab_pin.sym} 3400 3470 0 0 {name=l372 lab=VSS}
C {capa.sym} 3600 3440 0 0 {name=C19 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 3600 3410 0 0 {name=l373 lab=release_n}
C {lab_pin.sym} 3600 3470 0 0 {name=l374 lab=VSS}
C {capa.sym} 3800 3440 0 0 {name=C20 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 3800 3410 0 0 {name=l375 lab=release}
C {lab_pin.sym} 3800 3470 0 0 {name=l376 lab=VSS}
C {capa.sym} 4000 3440 0 0 {name=C21 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 4000 3410 0 0 {name=l377 lab=bgate}
C {lab_pin.sym} 4000 3470 0 0 {name=l378 lab=VSS}
C {capa.sym} 4200 3440 0 0 {name=C22 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 4200 3410 0 0 {name=l379 lab=bgate_n}
C {lab_pin.sym} 4200 3470 0 0 {name=l380 lab=VSS}
C {capa.sym} 4400 3440 0 0 {name=C23 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 4400 3410 0 0 {name=l381 lab=hold_f_mid}
C {lab_pin.sym} 4400 3470 0 0 {name=l382 lab=VSS}
C {capa.sym} 4600 3440 0 0 {name=C24 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 4600 3410 0 0 {name=l383 lab=hold_s_mid}
C {lab_pin.sym} 4600 3470 0 0 {name=l384 lab=VSS}
C {capa.sym} 4800 3440 0 0 {name=C25 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 4800 3410 0 0 {name=l385 lab=armed_n}
C {lab_pin.sym} 4800 3470 0 0 {name=l386 lab=VSS}
C {capa.sym} 5000 3440 0 0 {name=C26 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 5000 3410 0 0 {name=l387 lab=armed}
C {lab_pin.sym} 5000 3470 0 0 {name=l388 lab=VSS}
C {capa.sym} 5200 3440 0 0 {name=C27 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 5200 3410 0 0 {name=l389 lab=GF}
C {lab_pin.sym} 5200 3470 0 0 {name=l390 lab=VSS}
C {capa.sym} 5400 3440 0 0 {name=C28 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 5400 3410 0 0 {name=l391 lab=GS}
C {lab_pin.sym} 5400 3470 0 0 {name=l392 lab=VSS}
