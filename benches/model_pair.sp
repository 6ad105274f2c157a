comparator pair current against the input difference, both tails

* hold INN at the rail and ramp INP around it, as the terminal moves around VOUT
* A DC sweep needs gmin stepping at every point on the extracted comparator and takes about 15 times longer.
* The ramp crosses 0.5 V each way of INN in 40 us, 25 mV/us; one half as steep moved the fitted kappa by 0.6%
* and Vov by under 0.1% at tt, within 1.5% of a DC sweep in 2 mV steps.
vdd vdd 0 {vdd}
vinn vdd inn 0
vdm inp inn pwl(0 -0.5 1u -0.5 41u 0.5)
vrange range_high 0 {vdd}
rrange_slow range_slow 0 1k
rrange_fast range_high range_fast 1k

* bias NB like the reference, with the other comparator's gate load, as in the operating-point bench
ibs vdd nbs 0.25u
xnbs nbs nbs 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
cnbs nbs 0 1p
ibf vdd nbf 0.25u
xnbf nbf nbf 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
cnbf nbf 0 1p

* load each output with the driver's first stage
.subckt load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
.ends load

* place one comparator in each range on the same inputs: RANGE low runs the slow tail, RANGE high the fast tail
xslow inp inn outs range_slow nbs vdd 0 comparator
xfast inp inn outf range_fast nbf vdd 0 comparator
xls outs vdd 0 load
xlf outf vdd 0 load

* step at most 20 ns, 0.5 mV of the ramp, a seventieth of n UT at the slow tail
* model/fit.py adds the probes of the pair's fingers, found by their connections, and writes them out
.save v(inp) v(inn)
.tran 20n 41u 0 20n

.end
