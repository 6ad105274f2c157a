comparator turn-off and turn-on delay in both ranges

* set the input slopes
* INP is a sine from -0.1 V to VDD + 0.1 V. Its frequency is chosen so that its slope where it
* crosses VDD is the slowest the coil gives, which is the worst case for the comparator's own delay.
.param swing = '0.5 * vdd + 0.1'
.param slope_fast = 20e6
.param slope_slow = 0.3e6
.param freq_fast = 'slope_fast / (2 * 3.14159265 * sqrt(0.2 * swing - 0.01))'
.param freq_slow = 'slope_slow / (2 * 3.14159265 * sqrt(0.2 * swing - 0.01))'
.param period_fast = '1 / freq_fast'
.param period_slow = '1 / freq_slow'
.param start_slow = '0.75 * period_slow'
.param start_fast = '(floor(start_slow * freq_fast) + 0.75) / freq_fast'

* power each comparator from its own source so that its current can be read
vddf vddf 0 {vdd}
vdds vdds 0 {vdd}
vbench vbench 0 {vdd}

* drive INP through the coil's source resistance
vinf inf_src 0 dc {vdd} sin({0.5 * vdd} {swing} {freq_fast})
rinf inf_src inpf 10
vins ins_src 0 dc {vdd} sin({0.5 * vdd} {swing} {freq_slow})
rins ins_src inps 10

* tie INN to the rail
rinnf vbench innf 10
rinns vbench inns 10

* drive RANGE through 1 kohm
rrangef vbench rangef 1k
rranges 0 ranges 1k

* bias NB like the reference, with the other comparator's gate load
ibf vbench nbf 0.25u
xnbf nbf nbf 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
cnbf nbf 0 1p
ibs vbench nbs 0.25u
xnbs nbs nbs 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
cnbs nbs 0 1p

xfast inpf innf outf rangef nbf vddf 0 comparator
xslow inps inns outs ranges nbs vdds 0 comparator

* load each output with its driver, awake, and each driver with the bridge's gates
rwake vbench wake 1k
xdrvf outf wake rangef 0 inpf gff gsf vbench 0 driver
xdrvs outs wake ranges 0 inps gfs gss vbench 0 driver
xgff vbench gff vbench vbench sky130_fd_pr__pfet_01v8 W=700 L=0.18 nf=70
xgsf vbench gsf vbench vbench sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=2
xgfs vbench gfs vbench vbench sky130_fd_pr__pfet_01v8 W=700 L=0.18 nf=70
xgss vbench gss vbench vbench sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=2

* form the input difference for the crossing events
bdiff_fast diff_fast 0 v = v(inpf) - v(innf)
bdiff_slow diff_slow 0 v = v(inps) - v(inns)

.save v(ramp_src) v(outrf) v(outrs) v(inpf) v(innf) v(outf) v(inps) v(inns) v(outs) v(diff_fast) v(diff_slow) i(vddf) i(vdds)
.save v(gff) v(gss)

* ramp INP slowly on a copy of each comparator to find its static trip point
.param ramp_start = 3u
.param ramp_span = 0.2
vramp ramp_src 0 pwl(0 {vdd - ramp_span / 2} {ramp_start} {vdd - ramp_span / 2} {start_slow + period_slow} {vdd + ramp_span / 2})
rrampf ramp_src inprf 10
rramps ramp_src inprs 10
ibrf vbench nbrf 0.25u
xnbrf nbrf nbrf 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
ibrs vbench nbrs 0.25u
xnbrs nbrs nbrs 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
xrampf inprf innf outrf rangef nbrf vbench 0 comparator
xramps inprs inns outrs ranges nbrs vbench 0 comparator
xlnrf drvrf outrf 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xlprf drvrf outrf vbench vbench sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
xlnrs drvrs outrs 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xlprs drvrs outrs vbench vbench sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1

.tran 0.05n {start_slow + period_slow} 0 0.5n

* measure the fast range from a trough of INP once NB has settled
.meas tran t_cross_off_fast when v(diff_fast) = 0 fall = 1 td = {start_fast}
.meas tran t_out_off_fast when v(outf) = '0.5 * vdd' fall = 1 td = {start_fast}
.meas tran t_cross_on_fast when v(diff_fast) = 0 rise = 1 td = {start_fast}
.meas tran t_out_on_fast when v(outf) = '0.5 * vdd' rise = 1 td = {start_fast}
.meas tran t_gate_off_fast when v(gff) = '0.5 * vdd' rise = 1 td = {start_fast}
.meas tran iavg_fast avg i(vddf) from = {start_fast} to = {start_fast + 20 * period_fast}

* measure the slow range from the first trough of INP
.meas tran t_cross_off_slow when v(diff_slow) = 0 fall = 1 td = {start_slow}
.meas tran t_out_off_slow when v(outs) = '0.5 * vdd' fall = 1 td = {start_slow}
.meas tran t_cross_on_slow when v(diff_slow) = 0 rise = 1 td = {start_slow}
.meas tran t_out_on_slow when v(outs) = '0.5 * vdd' rise = 1 td = {start_slow}
.meas tran t_gate_off_slow when v(gss) = '0.5 * vdd' rise = 1 td = {start_slow}
.meas tran iavg_slow avg i(vdds) from = {start_slow} to = {start_slow + period_slow}

* read the static trip points
.meas tran trip_fast find v(ramp_src) when v(outrf) = '0.5 * vdd' rise = 1 td = {ramp_start}
.meas tran trip_slow find v(ramp_src) when v(outrs) = '0.5 * vdd' rise = 1 td = {ramp_start}

* print the figures
* t_off counts from the moment INP passes the static trip point, so the deliberate offset does not
* hide the comparator's own delay. net_off counts from INP passing INN, as the switch sees it.
.meas tran vos_fast_mv param = '(trip_fast - vdd) * 1000'
.meas tran vos_slow_mv param = '(trip_slow - vdd) * 1000'
.meas tran net_off_fast_ns param = '(t_out_off_fast - t_cross_off_fast) * 1e9'
.meas tran net_off_slow_ns param = '(t_out_off_slow - t_cross_off_slow) * 1e9'
.meas tran t_off_fast_ns param = 'net_off_fast_ns + (trip_fast - vdd) / slope_fast * 1e9'
.meas tran t_off_slow_ns param = 'net_off_slow_ns + (trip_slow - vdd) / slope_slow * 1e9'
.meas tran net_off_gate_fast_ns param = '(t_gate_off_fast - t_cross_off_fast) * 1e9'
.meas tran net_off_gate_slow_ns param = '(t_gate_off_slow - t_cross_off_slow) * 1e9'
.meas tran t_on_fast_ns param = '(t_out_on_fast - t_cross_on_fast) * 1e9'
.meas tran t_on_slow_ns param = '(t_out_on_slow - t_cross_on_slow) * 1e9'
.meas tran i_fast_ua param = '-iavg_fast * 1e6'
.meas tran i_slow_ua param = '-iavg_slow * 1e6'

.end
