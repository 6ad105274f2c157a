* violin-bridge reference start-up

.include netlist/violin_bridge.spice

* bench conditions, fast range and 2 us ramp first
.param tramp=2u rhigh=1k rlow=1e12

* rail ramped from 0 V; its DC value gives the live operating point
vsup sup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup sup vddc 1

* reference with its loads: both comparators on NB, both drivers on WAKE
xref range nb wake vddc 0 reference
xcmp1 0 vddc out1 range nb vddc 0 comparator
xcmp2 0 vddc out2 range nb vddc 0 comparator
xdrv1 out1 wake range 0 0 gp1f gp1s vddc 0 driver
xdrv2 out2 wake range 0 0 gp2f gp2s vddc 0 driver
rrange_high range vddc {rhigh}
rrange_low range 0 {rlow}

* replica of the NB diode reads the unit current
vrep vddc drep 0
xrep drep nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1

* live state for the operating point
.nodeset v(nb)=0.6

.save i(vrep) v(wake) v(vddc)

.control
set wr_singlescale
set wr_vecnames

* run the fast range
op
let iu = i(vrep)
echo "iu_live_a $&iu" > live_fast.txt
tran 10n 20u 0 10n uic
wrdata ramp2_fast.txt i(vrep) v(wake) v(vddc)
alterparam tramp=100u
reset
tran 100n 110u 0 100n uic
wrdata ramp100_fast.txt i(vrep) v(wake) v(vddc)

* run the slow range
alterparam tramp=2u
alterparam rhigh=1e12
alterparam rlow=1k
reset
op
let iu = i(vrep)
echo "iu_live_a $&iu" > live_slow.txt
tran 10n 20u 0 10n uic
wrdata ramp2_slow.txt i(vrep) v(wake) v(vddc)
alterparam tramp=100u
reset
tran 100n 110u 0 100n uic
wrdata ramp100_slow.txt i(vrep) v(wake) v(vddc)
rusage time
.endc
.end
