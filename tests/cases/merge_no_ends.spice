* a subcircuit cut off before its end
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
