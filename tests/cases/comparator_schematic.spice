** comparator in the form of an xschem netlist, written for the tests
.subckt comparator INP INN OUT RANGE NB VDD VSS
*.PININFO INP:I INN:I OUT:O RANGE:I NB:I VDD:B VSS:B
XMTS TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XMTF TAIL VBNF VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=38 m=38
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.93 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=3 m=3
XM2 D2 INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.93 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XMNF0 VBNF VBNF VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1
XMP1F D1 BPF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 mult=30 m=30
XMP2F D2 BPF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 mult=21 m=21
XR1 RS NB VSS sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
C1 TAIL VSS 2f m=1
.ends

* the driver's first stage, which shares the net names
.subckt load in vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
.ends load
