* comparator in the form of a Magic extraction, written for the tests
.subckt comparator INP INN OUT RANGE NB VDD VSS
X0 tail vbnf VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X1 VSS vbnf tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X2 tail vbnf VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X3 VSS vbnf tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X4 d1 INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.2697 pd=2.44 as=0.2697 ps=2.44 w=0.93 l=0.5
X5 tail INN d2 VSS sky130_fd_pr__nfet_01v8 ad=0.2697 pd=2.44 as=0.2697 ps=2.44 w=0.93 l=0.5
X6 d1 INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.2697 pd=2.44 as=0.2697 ps=2.44 w=0.93 l=0.5
X7 d2 INN tail VSS sky130_fd_pr__nfet_01v8 ad=0.2697 pd=2.44 as=0.2697 ps=2.44 w=0.93 l=0.5
X8 tail INP d1 VSS sky130_fd_pr__nfet_01v8 ad=0.2697 pd=2.44 as=0.2697 ps=2.44 w=0.93 l=0.5
X9 d2 INN tail VSS sky130_fd_pr__nfet_01v8 ad=0.2697 pd=2.44 as=0.2697 ps=2.44 w=0.93 l=0.5
X10 d2 INN tail VSS sky130_fd_pr__nfet_01v8 ad=0.2697 pd=2.44 as=0.2697 ps=2.44 w=0.93 l=0.5
X11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2697 pd=2.44 as=0 ps=0 w=0.93 l=0.5
X12 tail VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X13 tail NB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X14 VSS NB tail VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X15 rfd NB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X16 vbnf vbnf VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X17 d1 bpf VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X18 VDD bpf d2 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X19 OUT z VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
Cw0 INN INP 2.00716e-15
Cw1 tail VSS 9.2e-15
C0 d1 VDD 7.6e-15
.ends comparator
