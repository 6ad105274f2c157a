v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/reference_sch.py from its device table, edit the table and run it again} 0 -220 0 0 0.25 0.25 {}
T {Reference} -600 -620 0 0 0.2 0.2 {}
C {ipin.sym} -600 -520 0 0 {name=p1 lab=RANGE}
C {opin.sym} -600 -480 0 0 {name=p2 lab=NB}
C {opin.sym} -600 -440 0 0 {name=p3 lab=WAKE}
C {iopin.sym} -600 -400 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p5 lab=VSS}
T {RANGE unused, both ranges share Iu and the thresholds} -600 -300 0 0 0.2 0.2 {}
T {Beta multiplier} -100 -620 0 0 0.2 0.2 {}
T {low Vt, runs at a 0.8 V rail at ss_cold} -100 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -480 0 0 {name=MP1 W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l1 lab=PB}
C {lab_pin.sym} 20 -510 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=PB}
C {lab_pin.sym} 20 -480 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -480 0 0 {name=MP2 W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -480 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 220 -510 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -450 0 1 {name=l7 lab=NB}
C {lab_pin.sym} 220 -480 0 1 {name=l8 lab=VDD}
T {K = 8, L = 2 against DIBL} -100 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=M2 W=16 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 20 -310 0 1 {name=l10 lab=PB}
C {lab_pin.sym} 20 -250 0 1 {name=l11 lab=NR}
C {lab_pin.sym} 20 -280 0 1 {name=l12 lab=VSS}
T {NB: Iu = 0.25 uA, 3 x 3 units, W/L of one unit, nine times its area} 180 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=M1_00 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -280 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 220 -310 0 1 {name=l14 lab=NB}
C {lab_pin.sym} 220 -250 0 1 {name=l15 lab=U01}
C {lab_pin.sym} 220 -280 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=M1_01 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -180 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 220 -210 0 1 {name=l18 lab=U01}
C {lab_pin.sym} 220 -150 0 1 {name=l19 lab=U02}
C {lab_pin.sym} 220 -180 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=M1_02 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -80 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 220 -110 0 1 {name=l22 lab=U02}
C {lab_pin.sym} 220 -50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -80 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 330 -280 0 0 {name=M1_10 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 -280 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 350 -310 0 1 {name=l26 lab=NB}
C {lab_pin.sym} 350 -250 0 1 {name=l27 lab=U11}
C {lab_pin.sym} 350 -280 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 330 -180 0 0 {name=M1_11 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 -180 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 350 -210 0 1 {name=l30 lab=U11}
C {lab_pin.sym} 350 -150 0 1 {name=l31 lab=U12}
C {lab_pin.sym} 350 -180 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 330 -80 0 0 {name=M1_12 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 -80 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 350 -110 0 1 {name=l34 lab=U12}
C {lab_pin.sym} 350 -50 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 350 -80 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -280 0 0 {name=M1_20 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -280 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 480 -310 0 1 {name=l38 lab=NB}
C {lab_pin.sym} 480 -250 0 1 {name=l39 lab=U21}
C {lab_pin.sym} 480 -280 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -180 0 0 {name=M1_21 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -180 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 480 -210 0 1 {name=l42 lab=U21}
C {lab_pin.sym} 480 -150 0 1 {name=l43 lab=U22}
C {lab_pin.sym} 480 -180 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -80 0 0 {name=M1_22 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -80 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 480 -110 0 1 {name=l46 lab=U22}
C {lab_pin.sym} 480 -50 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 480 -80 0 1 {name=l48 lab=VSS}
T {sets Iu: 0.39 Mohm} -100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -120 0 0 {name=R1 W=0.35 L=425 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -150 0 0 {name=l49 lab=NR}
C {lab_pin.sym} 20 -90 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 0 -120 0 0 {name=l51 lab=VSS}
T {NB bypass, 1 pF} 540 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -280 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -310 0 0 {name=l52 lab=NB}
C {lab_pin.sym} 600 -250 0 0 {name=l53 lab=VSS}
T {Start-up} 600 -620 0 0 0.2 0.2 {}
T {ramp couples S up while the loop is off} 600 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -480 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -510 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 660 -450 0 0 {name=l55 lab=S}
T {pulls PB low to start the loop} 780 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -480 0 0 {name=MS1 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -480 0 0 {name=l56 lab=S}
C {lab_pin.sym} 820 -510 0 1 {name=l57 lab=PB}
C {lab_pin.sym} 820 -450 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 820 -480 0 1 {name=l59 lab=VSS}
T {4 Iu clears S, then MS1 is off} 780 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=MS2 W=4 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -280 0 0 {name=l60 lab=NB}
C {lab_pin.sym} 820 -310 0 1 {name=l61 lab=S}
C {lab_pin.sym} 820 -250 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 820 -280 0 1 {name=l63 lab=VSS}
T {Rail detector} -100 0 0 0 0.2 0.2 {}
T {Iu / 2 into the long diode} -100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 140 0 0 {name=MP3 W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l64 lab=PB}
C {lab_pin.sym} 20 110 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 20 170 0 1 {name=l66 lab=A}
C {lab_pin.sym} 20 140 0 1 {name=l67 lab=VDD}
T {Iu / 8 when WAKE is high} 180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 140 0 0 {name=MP4 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 140 0 0 {name=l68 lab=PB}
C {lab_pin.sym} 220 110 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 220 170 0 1 {name=l70 lab=Y}
C {lab_pin.sym} 220 140 0 1 {name=l71 lab=VDD}
T {hysteresis: + Iu / 8 while WAKE is low} 380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 140 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=l72 lab=WAKE}
C {lab_pin.sym} 420 110 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 420 170 0 1 {name=l74 lab=Y2}
C {lab_pin.sym} 420 140 0 1 {name=l75 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 140 0 0 {name=MP6 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=l76 lab=PB}
C {lab_pin.sym} 620 110 0 1 {name=l77 lab=Y2}
C {lab_pin.sym} 620 170 0 1 {name=l78 lab=Y}
C {lab_pin.sym} 620 140 0 1 {name=l79 lab=VDD}
T {stack of four: VGS sets the trip near 1.0 V} -100 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN1 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l80 lab=A}
C {lab_pin.sym} 20 290 0 1 {name=l81 lab=A}
C {lab_pin.sym} 20 350 0 1 {name=l82 lab=A1}
C {lab_pin.sym} 20 320 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MN5 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 320 0 0 {name=l84 lab=A}
C {lab_pin.sym} 220 290 0 1 {name=l85 lab=Y}
C {lab_pin.sym} 220 350 0 1 {name=l86 lab=B1}
C {lab_pin.sym} 220 320 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN2 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 420 0 0 {name=l88 lab=A}
C {lab_pin.sym} 20 390 0 1 {name=l89 lab=A1}
C {lab_pin.sym} 20 450 0 1 {name=l90 lab=A2}
C {lab_pin.sym} 20 420 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MN6 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 420 0 0 {name=l92 lab=A}
C {lab_pin.sym} 220 390 0 1 {name=l93 lab=B1}
C {lab_pin.sym} 220 450 0 1 {name=l94 lab=B2}
C {lab_pin.sym} 220 420 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN3 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l96 lab=A}
C {lab_pin.sym} 20 490 0 1 {name=l97 lab=A2}
C {lab_pin.sym} 20 550 0 1 {name=l98 lab=A3}
C {lab_pin.sym} 20 520 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MN7 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 520 0 0 {name=l100 lab=A}
C {lab_pin.sym} 220 490 0 1 {name=l101 lab=B2}
C {lab_pin.sym} 220 550 0 1 {name=l102 lab=B3}
C {lab_pin.sym} 220 520 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MN4 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 620 0 0 {name=l104 lab=A}
C {lab_pin.sym} 20 590 0 1 {name=l105 lab=A3}
C {lab_pin.sym} 20 650 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 20 620 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MN8 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 620 0 0 {name=l108 lab=A}
C {lab_pin.sym} 220 590 0 1 {name=l109 lab=B3}
C {lab_pin.sym} 220 650 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 220 620 0 1 {name=l111 lab=VSS}
T {Brown-out detector, X low below about 0.8 V at ss_cold} -100 800 0 0 0.2 0.2 {}
T {regular Vt, carries Iu / 16 at about 0.75 V at ss_cold} -100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=MP12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 940 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 20 910 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 20 970 0 1 {name=l114 lab=X}
C {lab_pin.sym} 20 940 0 1 {name=l115 lab=VDD}
T {Iu / 16 from NB, holds while the loop starves} 180 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MN14 W=0.5 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1040 0 0 {name=l116 lab=NB}
C {lab_pin.sym} 220 1010 0 1 {name=l117 lab=X}
C {lab_pin.sym} 220 1070 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 220 1040 0 1 {name=l119 lab=VSS}
T {WAKE = not (Y or S) and X} 800 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 140 0 0 {name=MP7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 140 0 0 {name=l120 lab=Y}
C {lab_pin.sym} 820 110 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 820 170 0 1 {name=l122 lab=N1}
C {lab_pin.sym} 820 140 0 1 {name=l123 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=MP8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l124 lab=S}
C {lab_pin.sym} 820 210 0 1 {name=l125 lab=N1}
C {lab_pin.sym} 820 270 0 1 {name=l126 lab=N}
C {lab_pin.sym} 820 240 0 1 {name=l127 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=MN9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 360 0 0 {name=l128 lab=Y}
C {lab_pin.sym} 820 330 0 1 {name=l129 lab=N}
C {lab_pin.sym} 820 390 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 820 360 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=MN10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 360 0 0 {name=l132 lab=S}
C {lab_pin.sym} 1020 330 0 1 {name=l133 lab=N}
C {lab_pin.sym} 1020 390 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1020 360 0 1 {name=l135 lab=VSS}
T {skewed to hold WAKE low at a weak rail} 1180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 140 0 0 {name=MP9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 140 0 0 {name=l136 lab=N}
C {lab_pin.sym} 1220 110 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1220 170 0 1 {name=l138 lab=NI}
C {lab_pin.sym} 1220 140 0 1 {name=l139 lab=VDD}
T {low Vt, lifts NI on a 0.6 V rail, L 0.5 against leakage} 1180 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 540 0 0 {name=MP11 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 540 0 0 {name=l140 lab=X}
C {lab_pin.sym} 1220 510 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1220 570 0 1 {name=l142 lab=NI}
C {lab_pin.sym} 1220 540 0 1 {name=l143 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 360 0 0 {name=l144 lab=N}
C {lab_pin.sym} 1220 330 0 1 {name=l145 lab=NI}
C {lab_pin.sym} 1220 390 0 1 {name=l146 lab=NI1}
C {lab_pin.sym} 1220 360 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MN13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 640 0 0 {name=l148 lab=X}
C {lab_pin.sym} 1220 610 0 1 {name=l149 lab=NI1}
C {lab_pin.sym} 1220 670 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 1220 640 0 1 {name=l151 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 140 0 0 {name=MP10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 140 0 0 {name=l152 lab=NI}
C {lab_pin.sym} 1420 110 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1420 170 0 1 {name=l154 lab=WAKE}
C {lab_pin.sym} 1420 140 0 1 {name=l155 lab=VDD}
T {low Vt, pulls WAKE down on a 0.6 V rail} 1380 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 360 0 0 {name=MN12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 360 0 0 {name=l156 lab=NI}
C {lab_pin.sym} 1420 330 0 1 {name=l157 lab=WAKE}
C {lab_pin.sym} 1420 390 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 1420 360 0 1 {name=l159 lab=VSS}
T {wire loads} -100 1220 0 0 0.2 0.2 {}
C {capa.sym} 0 1320 0 0 {name=CW1 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 0 1290 0 0 {name=l160 lab=PB}
C {lab_pin.sym} 0 1350 0 0 {name=l161 lab=VSS}
C {capa.sym} 100 1320 0 0 {name=CW2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 100 1290 0 0 {name=l162 lab=A}
C {lab_pin.sym} 100 1350 0 0 {name=l163 lab=VSS}
C {capa.sym} 200 1320 0 0 {name=CW3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 1290 0 0 {name=l164 lab=Y}
C {lab_pin.sym} 200 1350 0 0 {name=l165 lab=VSS}
C {capa.sym} 300 1320 0 0 {name=CW4 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 300 1290 0 0 {name=l166 lab=S}
C {lab_pin.sym} 300 1350 0 0 {name=l167 lab=VSS}
C {capa.sym} 400 1320 0 0 {name=CW5 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 400 1290 0 0 {name=l168 lab=NR}
C {lab_pin.sym} 400 1350 0 0 {name=l169 lab=VSS}
C {capa.sym} 500 1320 0 0 {name=CW6 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 500 1290 0 0 {name=l170 lab=N}
C {lab_pin.sym} 500 1350 0 0 {name=l171 lab=VSS}
C {capa.sym} 600 1320 0 0 {name=CW7 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 600 1290 0 0 {name=l172 lab=NI}
C {lab_pin.sym} 600 1350 0 0 {name=l173 lab=VSS}
C {capa.sym} 700 1320 0 0 {name=CW8 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 700 1290 0 0 {name=l174 lab=X}
C {lab_pin.sym} 700 1350 0 0 {name=l175 lab=VSS}
