* comparator whose pair sits in a subcircuit of its own, written for the tests
.subckt pair gp gn dp dn common sub
XA dp gp common sub sky130_fd_pr__nfet_01v8 w=0.93 l=0.5
XB common gp dp sub sky130_fd_pr__nfet_01v8 w=0.93 l=0.5
XC dn gn common sub sky130_fd_pr__nfet_01v8 w=0.93 l=0.5
.ends pair
.subckt comparator INP INN OUT RANGE NB VDD VSS
Xpair INP INN d1 d2 tail VSS pair
MTS tail NB VSS VSS sky130_fd_pr__nfet_01v8__model w=1 l=1
XMTF tail vbnf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=38
.ends comparator
