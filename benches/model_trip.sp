comparator trip points on ramps twice as steep as the comparator bench's, both ranges

* The circuit is the comparator bench's: each comparator biased from the reference, INP driven through the
* coil's 10 ohm, INN tied to the rail through 10 ohm, OUT loaded with its driver and the bridge's gates. Its
* trip-point run ramps INP from below INN to above it in 6 us and back; this one takes 3 us each way, so that
* the two runs together give the delay law's charge from the shift of the trip points with the slope.
.param ramp_time = 3u
.param fast_from = 0.5u
.param slow_from = 1.5u
.param ramp_low_fast = -0.1
.param ramp_high_fast = 0.25
.param ramp_low_slow = -0.05
.param ramp_high_slow = 0.1
.param step_trip = 10n

.csparam p_vdd = {vdd}
.csparam p_ramp_time = {ramp_time}
.csparam p_fast_from = {fast_from}
.csparam p_slow_from = {slow_from}
.csparam p_stop_trip = {slow_from + 2 * ramp_time}
.csparam p_step_trip = {step_trip}

* power each comparator from its own source, as in the comparator bench
vddf vddf 0 {vdd}
vdds vdds 0 {vdd}
vbench vbench 0 {vdd}

* ramp both inputs slowly up through the closing trip and back down through the opening trip
* The slow ramp lags by 1 us so that the two comparators seldom trip together on the shared NB.
vrampf inf_src 0 pwl(0 {vdd + ramp_low_fast} {fast_from} {vdd + ramp_low_fast}
+ {fast_from + ramp_time} {vdd + ramp_high_fast} {fast_from + 2 * ramp_time} {vdd + ramp_low_fast})
rinf inf_src inpf 10
vramps ins_src 0 pwl(0 {vdd + ramp_low_slow} {slow_from} {vdd + ramp_low_slow}
+ {slow_from + ramp_time} {vdd + ramp_high_slow} {slow_from + 2 * ramp_time} {vdd + ramp_low_slow})
rins ins_src inps 10

* tie INN to the rail
rinnf vbench innf 10
rinns vbench inns 10

* drive RANGE through 1 kohm
rrangef vbench rangef 1k
rranges 0 ranges 1k

* bias both comparators from the reference, as in the circuit
xref rangef nb wake_ref vbench 0 reference

* place the comparators under test, fast and slow range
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

.save v(inpf) v(innf) v(outf) v(inps) v(inns) v(outs)

.control
set wr_singlescale
set wr_vecnames
tran 1n $&p_stop_trip 0 $&p_step_trip
rusage time
wrdata trip.txt v(inpf) v(innf) v(outf) v(inps) v(inns) v(outs)

* hand the timing to the measurement
echo "vdd_v $&p_vdd" > params.txt
echo "ramp_time_s $&p_ramp_time" >> params.txt
echo "fast_from_s $&p_fast_from" >> params.txt
echo "slow_from_s $&p_slow_from" >> params.txt
.endc

.end
