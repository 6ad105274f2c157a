* comparator netlist cut off before its .ends, written for the tests
.subckt comparator INP INN OUT RANGE NB VDD VSS
X0 tail vbnf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X1 d1 INP tail VSS sky130_fd_pr__nfet_01v8 w=0.93 l=0.5
X3 d2 INN tail VSS sky130_fd_pr__nfet_01v8 w=0.93 l=0.5
X4 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
