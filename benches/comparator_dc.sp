comparator operating point with both inputs at VDD

.param mucox = 230e-6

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

.save v(outzs) v(outzf) v(ut) v(xslow.tail) v(xfast.tail)
.save @m.xweak.xm1.msky130_fd_pr__nfet_01v8[id] @m.xweak.xm1.msky130_fd_pr__nfet_01v8[gm]
.save @m.xslow.xm1.msky130_fd_pr__nfet_01v8[id] @m.xslow.xm2.msky130_fd_pr__nfet_01v8[id]
.save @m.xfast.xm1.msky130_fd_pr__nfet_01v8[id] @m.xfast.xm2.msky130_fd_pr__nfet_01v8[id]
.save @m.xslow.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xslow.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xslow.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xslow.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xslow.xmts.msky130_fd_pr__nfet_01v8[vds] @m.xslow.xmts.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfast.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xfast.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfast.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xfast.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfast.xmtf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xfast.xmtf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xfast.xmts.msky130_fd_pr__nfet_01v8[vds] @m.xfast.xmts.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xslow.xm1.msky130_fd_pr__nfet_01v8[w] @m.xslow.xm1.msky130_fd_pr__nfet_01v8[l]
.save @m.xslow.xm2.msky130_fd_pr__nfet_01v8[w] @m.xslow.xm2.msky130_fd_pr__nfet_01v8[l]
.save @m.xslow.xm1.msky130_fd_pr__nfet_01v8[m] @m.xslow.xm2.msky130_fd_pr__nfet_01v8[m]

* settle NB, then read the operating point
.tran 10n 20u

.meas tran utv find v(ut) at = 20u
.meas tran idw find @m.xweak.xm1.msky130_fd_pr__nfet_01v8[id] at = 20u
.meas tran gmw find @m.xweak.xm1.msky130_fd_pr__nfet_01v8[gm] at = 20u
* compute IC = ID / (Ispec W / L) with Ispec = 2 n mu Cox UT^2 per square
* n is ID / (gm UT) of M1 at about 1 nA, and mu Cox is u0 Cox of the model bins that held M1 and M2 as single 2.7 and 3.6 um devices (0.0277 m^2/Vs, toxe 4.148 nm).
.meas tran slope_factor param = 'idw / (gmw * utv)'
.meas tran ispec_na param = '2 * slope_factor * mucox * utv * utv * 1e9'

* each pair device is a set of equal fingers, so its width is the finger's times the copy count
.meas tran wf1 find @m.xslow.xm1.msky130_fd_pr__nfet_01v8[w] at = 20u
.meas tran m1 find @m.xslow.xm1.msky130_fd_pr__nfet_01v8[m] at = 20u
.meas tran l1 find @m.xslow.xm1.msky130_fd_pr__nfet_01v8[l] at = 20u
.meas tran wf2 find @m.xslow.xm2.msky130_fd_pr__nfet_01v8[w] at = 20u
.meas tran m2 find @m.xslow.xm2.msky130_fd_pr__nfet_01v8[m] at = 20u
.meas tran l2 find @m.xslow.xm2.msky130_fd_pr__nfet_01v8[l] at = 20u
.meas tran w1 param = 'wf1 * m1'
.meas tran w2 param = 'wf2 * m2'
.meas tran id1s find @m.xslow.xm1.msky130_fd_pr__nfet_01v8[id] at = 20u
.meas tran id2s find @m.xslow.xm2.msky130_fd_pr__nfet_01v8[id] at = 20u
.meas tran id1f find @m.xfast.xm1.msky130_fd_pr__nfet_01v8[id] at = 20u
.meas tran id2f find @m.xfast.xm2.msky130_fd_pr__nfet_01v8[id] at = 20u
.meas tran ic_inp_slow param = 'id1s / (ispec_na * 1e-9 * w1 / l1)'
.meas tran ic_inn_slow param = 'id2s / (ispec_na * 1e-9 * w2 / l2)'
.meas tran ic_inp_fast param = 'id1f / (ispec_na * 1e-9 * w1 / l1)'
.meas tran ic_inn_fast param = 'id2f / (ispec_na * 1e-9 * w2 / l2)'
.meas tran tail_slow_ua param = '(id1s + id2s) * 1e6'
.meas tran tail_fast_ua param = '(id1f + id2f) * 1e6'

* read the saturation margins
.meas tran vds1s find @m.xslow.xm1.msky130_fd_pr__nfet_01v8[vds] at = 20u
.meas tran sat1s find @m.xslow.xm1.msky130_fd_pr__nfet_01v8[vdsat] at = 20u
.meas tran vds2s find @m.xslow.xm2.msky130_fd_pr__nfet_01v8[vds] at = 20u
.meas tran sat2s find @m.xslow.xm2.msky130_fd_pr__nfet_01v8[vdsat] at = 20u
.meas tran vdsts find @m.xslow.xmts.msky130_fd_pr__nfet_01v8[vds] at = 20u
.meas tran satts find @m.xslow.xmts.msky130_fd_pr__nfet_01v8[vdsat] at = 20u
.meas tran vds1f find @m.xfast.xm1.msky130_fd_pr__nfet_01v8[vds] at = 20u
.meas tran sat1f find @m.xfast.xm1.msky130_fd_pr__nfet_01v8[vdsat] at = 20u
.meas tran vds2f find @m.xfast.xm2.msky130_fd_pr__nfet_01v8[vds] at = 20u
.meas tran sat2f find @m.xfast.xm2.msky130_fd_pr__nfet_01v8[vdsat] at = 20u
.meas tran vdstf find @m.xfast.xmtf.msky130_fd_pr__nfet_01v8_lvt[vds] at = 20u
.meas tran sattf find @m.xfast.xmtf.msky130_fd_pr__nfet_01v8_lvt[vdsat] at = 20u
.meas tran margin_inp_slow_mv param = '(vds1s - sat1s) * 1000'
.meas tran margin_inn_slow_mv param = '(vds2s - sat2s) * 1000'
.meas tran margin_tail_slow_mv param = '(vdsts - satts) * 1000'
.meas tran margin_inp_fast_mv param = '(vds1f - sat1f) * 1000'
.meas tran margin_inn_fast_mv param = '(vds2f - sat2f) * 1000'
.meas tran margin_tail_fast_mv param = '(vdstf - sattf) * 1000'

* read OUT without bias
.meas tran out_nobias_slow_v max v(outzs) from = 10u to = 20u
.meas tran out_nobias_fast_v max v(outzf) from = 10u to = 20u

.end
