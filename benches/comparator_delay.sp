comparator turn-off and turn-on delay in both ranges

* shape the fast input like the terminal of a conducting high side less VOUT
* The wave is the circuit's at ss, -40 C with a 1.95 V coil, applied at every corner. INP rises from 0 V at
* 30 mV/ns to 180 mV above INN, drops to 130 mV as the switch would close (I R_on at the 23 mA peak), falls
* at 16 mV/ns to 50 mV below INN and returns to 0 V at the rate of an opened switch.
.param period_fast = '1 / 6.78e6'
.param slope_rise = 30e6
.param peak = 0.18
.param conducting = 0.13
.param step_time = 0.5n
.param slope_fall = 16e6
.param trough = -0.05
.param slope_return = 60e6
.param t_peak = '(vdd + peak) / slope_rise'
.param t_conducting = 't_peak + step_time'
.param t_trough = 't_conducting + (conducting - trough) / slope_fall'
.param t_low = 't_trough + (vdd + trough) / slope_return'
.param step_fast = 0.05n

* time the second cycle, because the first one starts from the operating point
.param cycles_fast = 2

* set the slow input slope
* INP is a sine from -0.1 V to VDD + 0.1 V whose slope where it crosses VDD is the slowest the coil gives.
.param swing = '0.5 * vdd + 0.1'
.param slope_slow = 0.3e6
.param freq_slow = 'slope_slow / (2 * 3.14159265 * sqrt(0.2 * swing - 0.01))'
.param period_slow = '1 / freq_slow'
.param start_slow = '0.75 * period_slow'
.param step_slow = 2n

* ramp both inputs slowly up through the closing trip and back down through the opening trip
* The slow ramp lags by 1 us so that the two comparators seldom trip together on the shared NB.
.param ramp_time = 6u
.param fast_from = 0.5u
.param slow_from = 1.5u
.param ramp_low_fast = -0.1
.param ramp_high_fast = 0.25
.param ramp_low_slow = -0.05
.param ramp_high_slow = 0.1
.param step_trip = 10n

* select the run: 1 fast range, 2 slow range, 3 trip points
.param run = 1
.param fast_on = 'run == 1'
.param slow_on = 'run == 2'
.param trip_on = 'run == 3'

.csparam p_vdd = {vdd}
.csparam p_period_fast = {period_fast}
.csparam p_cycles_fast = {cycles_fast}
.csparam p_stop_fast = {(cycles_fast - 1) * period_fast + t_low}
.csparam p_step_fast = {step_fast}
.csparam p_start_slow = {start_slow}
.csparam p_period_slow = {period_slow}
.csparam p_stop_slow = {start_slow + period_slow}
.csparam p_step_slow = {step_slow}
.csparam p_ramp_time = {ramp_time}
.csparam p_fast_from = {fast_from}
.csparam p_slow_from = {slow_from}
.csparam p_stop_trip = {slow_from + 2 * ramp_time}
.csparam p_step_trip = {step_trip}

* power each comparator from its own source so that its current can be read
vddf vddf 0 {vdd}
vdds vdds 0 {vdd}
vbench vbench 0 {vdd}

* drive INP through the coil's source resistance, at 0 V outside its own runs
vinf inf_src inf_ramp pwl(0 0 {t_peak} {fast_on * (vdd + peak)} {t_conducting} {fast_on * (vdd + conducting)}
+ {t_trough} {fast_on * (vdd + trough)} {t_low} 0 {period_fast} 0) r=0
vrampf inf_ramp 0 pwl(0 {trip_on * (vdd + ramp_low_fast)} {fast_from} {trip_on * (vdd + ramp_low_fast)}
+ {fast_from + ramp_time} {trip_on * (vdd + ramp_high_fast)} {fast_from + 2 * ramp_time} {trip_on * (vdd + ramp_low_fast)})
rinf inf_src inpf 10
vins ins_src ins_ramp dc {slow_on * vdd} sin({slow_on * 0.5 * vdd} {slow_on * swing} {freq_slow})
vramps ins_ramp 0 pwl(0 {trip_on * (vdd + ramp_low_slow)} {slow_from} {trip_on * (vdd + ramp_low_slow)}
+ {slow_from + ramp_time} {trip_on * (vdd + ramp_high_slow)} {slow_from + 2 * ramp_time} {trip_on * (vdd + ramp_low_slow)})
rins ins_src inps 10

* tie INN to the rail
rinnf vbench innf 10
rinns vbench inns 10

* drive RANGE through 1 kohm
rrangef vbench rangef 1k
rranges 0 ranges 1k

* bias both comparators from the reference, as in the circuit
* The unit current is under 0.25 uA at -40 C, where the fast comparator opened about 1 ns later than on an
* ideal 0.25 uA source, so NB comes from the reference itself.
xref rangef nb wake_ref vbench 0 reference

* read the unit current on a copy of the NB diode
vunit vbench unit 0
xunit unit nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1

* comparators under test, fast and slow range
xfast inpf innf outf rangef nb vddf 0 comparator
xslow inps inns outs ranges nb vdds 0 comparator

* load each output with its driver, awake, and each driver with the bridge's gates
rwake vbench wake 1k
xdrvf outf wake rangef 0 inpf gff gsf vbench 0 driver
xdrvs outs wake ranges 0 inps gfs gss vbench 0 driver
xgff vbench gff vbench vbench sky130_fd_pr__pfet_01v8 W=700 L=0.18 nf=70
xgsf vbench gsf vbench vbench sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=2
xgfs vbench gfs vbench vbench sky130_fd_pr__pfet_01v8 W=700 L=0.18 nf=70
xgss vbench gss vbench vbench sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=2

.save v(inpf) v(innf) v(outf) v(gff) i(vddf) v(inps) v(inns) v(outs) v(gss) i(vdds) i(vunit)

.control
set wr_singlescale
set wr_vecnames

* run the fast range with the slow input held low
tran 0.01n $&p_stop_fast 0 $&p_step_fast
rusage time
wrdata delay_fast.txt v(inpf) v(innf) v(outf) v(gff) i(vddf) i(vunit)

* run the slow range with the fast input held low
* Only the fast edges need the short step, so each range has a run of its own.
alterparam run = 2
reset
tran 0.1n $&p_stop_slow 0 $&p_step_slow
rusage time
wrdata delay_slow.txt v(inps) v(inns) v(outs) v(gss) i(vdds) i(vunit)

* ramp both inputs for the trip points
alterparam run = 3
reset
tran 1n $&p_stop_trip 0 $&p_step_trip
rusage time
wrdata trip.txt v(inpf) v(innf) v(outf) v(inps) v(inns) v(outs)

* hand the timing to the measurement
echo "vdd_v $&p_vdd" > params.txt
echo "period_fast_s $&p_period_fast" >> params.txt
echo "cycles_fast $&p_cycles_fast" >> params.txt
echo "start_slow_s $&p_start_slow" >> params.txt
echo "period_slow_s $&p_period_slow" >> params.txt
echo "ramp_time_s $&p_ramp_time" >> params.txt
echo "fast_from_s $&p_fast_from" >> params.txt
echo "slow_from_s $&p_slow_from" >> params.txt
.endc

.end
