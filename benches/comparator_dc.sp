comparator operating point with both inputs at VDD

* hold both inputs at the rail
vdd vdd 0 {vdd}
rinp vdd inp 10
rinn vdd inn 10
vrange range_high 0 {vdd}
rrange_slow range_slow 0 1k
rrange_fast range_high range_fast 1k

* bias NB like the reference, with the other comparator's gate load
ibs vdd nbs 0.25u
xnbs nbs nbs 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
cnbs nbs 0 1p
ibf vdd nbf 0.25u
xnbf nbf nbf 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
cnbf nbf 0 1p

* bias a third copy deep in weak inversion to read the slope factor
vnbw nbw 0 0.3

* hold NB at 0 V on two more copies
rnbz nbz 0 1

* load each output with the driver's first stage
.subckt load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
.ends load

xslow inp inn outs range_slow nbs vdd 0 comparator
xfast inp inn outf range_fast nbf vdd 0 comparator
xweak inp inn outw range_slow nbw vdd 0 comparator
xzslow inp inn outzs range_slow nbz vdd 0 comparator
xzfast inp inn outzf range_fast nbz vdd 0 comparator
xls outs vdd 0 load
xlf outf vdd 0 load
xlw outw vdd 0 load
xlzs outzs vdd 0 load
xlzf outzf vdd 0 load

* compute the thermal voltage at the simulation temperature
but ut 0 v = 8.617333e-5 * (temper + 273.15)

* benches/comparator_dc.py adds the probes of the pair and the tails, found by their connections
.save v(outzs) v(outzf) v(ut)

* settle NB, then read the operating point at the end of the run
.tran 10n 20u

.meas tran utv find v(ut) at = 20u

* read OUT without bias
.meas tran out_nobias_slow_v max v(outzs) from = 10u to = 20u
.meas tran out_nobias_fast_v max v(outzf) from = 10u to = 20u

.end
