* four fingers of one device, one of them written source first, a wider device on the same nets and a capacitor
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=1
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=1
X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X3 D G S B sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145
+ ps=1.29 w=1 l=1
X4 D G S B sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.6 ps=4.2 w=2 l=1
C0 D S 1.5f
.ends cell
