* violin-bridge control at the wake threshold

.include netlist/violin_bridge.spice

* bench conditions, fast range
.param freq=6.78e6
.csparam p_freq={freq}

* rail held at 0.90 V from an operating point, dipped to 0.76 V, then ramped slowly through the wake threshold,
* 0.96 V to 1.07 V in 9.6 us
* The ramp runs past 1.05 V, the highest WAKE that row wake_rise allows, so that the cycles after any such WAKE
* fit in the run. The run stops 13 cycles after WAKE.
* Between WAKE's falling and rising thresholds the reference holds either state, and the operating point at
* 0.90 V found some mismatch samples awake whatever the guesses. The dip to 0.76 V, under every falling
* threshold (0.81 V or more without mismatch) and over the brown-out detector's trip (0.70 V at ss_cold), puts
* the reference to sleep for 1.5 us while its loop keeps running. The climb to 0.96 V stays below the lowest
* WAKE of the mismatch samples at ss_cold (0.982 V), because the rail below it only costs run time.
vsup sup 0 pwl(0 0.90 0.2u 0.90 0.4u 0.76 1.9u 0.76 2.4u 0.96 12u 1.07)
rsup sup vddc 1

* coil terminal of the active diode under test crosses the rail near its 1.2 V peak
vacp acpsrc 0 sin(0.55 0.65 {freq})
racp acpsrc acp 10

* control of one active diode, the other one idle, loaded by the bridge's gates
xref range nb wake vddc 0 reference
xcmp1 acp vddc out1 range nb vddc 0 comparator
xcmp2 0 vddc out2 range nb vddc 0 comparator
xdrv1 out1 wake range 0 acp gp1f gp1s vddc 0 driver
xdrv2 out2 wake range acp 0 gp2f gp2s vddc 0 driver
xload1f vddc gp1f vddc vddc sky130_fd_pr__pfet_01v8 w=700 l=0.18 nf=70
xload1s vddc gp1s vddc vddc sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2
xload2f vddc gp2f vddc vddc sky130_fd_pr__pfet_01v8 w=700 l=0.18 nf=70
xload2s vddc gp2s vddc vddc sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2
rrange range vddc 1k

* replica of the NB diode reads the unit current
vrep vddc drep 0
xrep drep nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1

* start from an operating point on the 0.90 V rail with the reference's loop guessed on
* The beta multiplier also holds a state without current, which the slow ramp does not leave.
* The operating point gives the reference its settled current at once, where the earlier start from 0 V with
* uic held the rail for 3 us while the reference settled.
.nodeset v(wake)=0 v(nb)=0.58 v(xref.pb)=0.42 v(xref.nr)=0.09 v(xref.s)=0
.tran 0.25n 12u 0 0.25n
.save v(vddc) v(wake) v(gp1f) v(gp1s) i(vrep) v(acp)

.control
* skip the hold and the dip, whose WAKE may be high from the operating point
stop when time > 2.4u
run

* stop 13 cycles after WAKE, because the measure reads 12
delete all
stop when v(wake) > 0.75
resume
let t_wake = time[length(time) - 1]
if t_wake < 11.9u
  let t_end = t_wake + 13 / p_freq
  delete all
  stop when time > $&t_end
  resume
end
rusage time
set wr_singlescale
set wr_vecnames
wrdata control_wake.txt v(vddc) v(wake) v(gp1f) v(gp1s) i(vrep) v(acp)
echo "freq_hz $&p_freq" > params.txt
.endc
.end
