driver and reference supply currents, both ranges, for the model's control current

.param tfast = {1/6.78e6}
.param tslow = {1/125e3}

* select the run: 1 fast range, 2 slow range; the drivers of the other range rest with IN at 0 V
.param run = 1
.param fast_on = 'run == 1'
.param slow_on = 'run == 2'

.csparam p_fast_from = {2*tfast}
.csparam p_fast_to = {3*tfast}
.csparam p_stop_fast = {3*tfast+1n}
.csparam p_slow_from = 1.2u
.csparam p_slow_to = {1.2u+tslow}
.csparam p_stop_slow = {1.3u+tslow}

* supply each range's drivers and each reference from its own source, and the loads from a third
vdrvf vddf 0 {vdd}
vdrvs vdds 0 {vdd}
vreff vddrf 0 {vdd}
vrefs vddrs 0 {vdd}
vload vddl 0 {vdd}

* place a reference in each range, started awake as in the reference's own bench
rrangerf vddrf rangerf 1k
rrangers rangers 0 1k
xreff rangerf nbf wakerf vddrf 0 reference
xrefs rangers nbs wakers vddrs 0 reference
cnbf nbf 0 20f
cnbs nbs 0 20f
.nodeset v(nbf)=0.6 v(nbs)=0.6

* drive the control levels of the drivers through 1 kohm
rwakef wakef vddf 1k
rwakes wakes vdds 1k
rrangef rangef vddf 1k
rranges ranges 0 1k

* drive IN like a comparator, 2 kohm and 100 ps edges, the two sides half a cycle apart as in the driver's bench
* The fast drivers switch for three cycles, the third measured, and the slow ones for one slow cycle.
vinf1 srcf1 0 pwl(0 0 20n 0 20.1n {fast_on*vdd} 70.1n {fast_on*vdd} 70.2n 0
+ {20n+tfast} 0 {20.1n+tfast} {fast_on*vdd} {70.1n+tfast} {fast_on*vdd} {70.2n+tfast} 0
+ {20n+2*tfast} 0 {20.1n+2*tfast} {fast_on*vdd} {70.1n+2*tfast} {fast_on*vdd} {70.2n+2*tfast} 0)
vinf2 srcf2 0 pwl(0 0 {20n+tfast/2} 0 {20.1n+tfast/2} {fast_on*vdd} {70.1n+tfast/2} {fast_on*vdd} {70.2n+tfast/2} 0
+ {20n+1.5*tfast} 0 {20.1n+1.5*tfast} {fast_on*vdd} {70.1n+1.5*tfast} {fast_on*vdd} {70.2n+1.5*tfast} 0
+ {20n+2.5*tfast} 0 {20.1n+2.5*tfast} {fast_on*vdd} {70.1n+2.5*tfast} {fast_on*vdd} {70.2n+2.5*tfast} 0)
vins1 srcs1 0 pulse(0 {slow_on*vdd} 2u 100p 100p 3u {tslow})
vins2 srcs2 0 pulse(0 {slow_on*vdd} 5.5u 100p 100p 3u {tslow})
rinf1 srcf1 inf1 2k
rinf2 srcf2 inf2 2k
rins1 srcs1 ins1 2k
rins2 srcs2 ins2 2k

* swing the opposite terminals, low while the own side conducts
vopf1 opsf1 0 sin({vdd/2} {vdd/2+0.1} 6.78e6 0 0 162)
vopf2 opsf2 0 sin({vdd/2} {vdd/2+0.1} 6.78e6 0 0 342)
vops1 opss1 0 sin({vdd/2} {vdd/2+0.1} 125e3 0 0 112)
vops2 opss2 0 sin({vdd/2} {vdd/2+0.1} 125e3 0 0 315)
ropf1 opsf1 oppf1 100
ropf2 opsf2 oppf2 100
rops1 opss1 opps1 100
rops2 opss2 opps2 100

* place the drivers of both high-side switches in each range
xf1 inf1 wakef rangef oppf1 oppf2 gp1ff gp1sf vddf 0 driver
xf2 inf2 wakef rangef oppf2 oppf1 gp2ff gp2sf vddf 0 driver
xs1 ins1 wakes ranges opps1 opps2 gp1fs gp1ss vdds 0 driver
xs2 ins2 wakes ranges opps2 opps1 gp2fs gp2ss vdds 0 driver

* load the gates with the bridge itself, its terminals at the rail as they are when a switch changes state
xbf vddl vddl vddl 0 gp1ff gp1sf gp2ff gp2sf bridge
xbs vddl vddl vddl 0 gp1fs gp1ss gp2fs gp2ss bridge

.save i(vdrvf) i(vdrvs) i(vreff) i(vrefs) v(wakerf) v(wakers)

.control
* run the fast range with a 1 ns step limit, as in the driver's bench, where it moves the currents by under
* 0.6% against 0.1 ns, and average both fast drivers over their third cycle
tran 0.1n $&p_stop_fast 0 1n
rusage time
meas tran ifast avg i(vdrvf) from=$&p_fast_from to=$&p_fast_to
let i_drivers_fast = -1e6 * ifast
echo "i_drivers_fast_ua = $&i_drivers_fast"

* run the slow range, where only the 100 ps edges of IN need short steps, and average both slow drivers and
* both references over one slow cycle
alterparam run = 2
reset
tran 1n $&p_stop_slow 0 100n
rusage time
meas tran islow avg i(vdrvs) from=$&p_slow_from to=$&p_slow_to
meas tran ireff avg i(vreff) from=$&p_slow_from to=$&p_slow_to
meas tran irefs avg i(vrefs) from=$&p_slow_from to=$&p_slow_to
meas tran wakef min v(wakerf) from=$&p_slow_from to=$&p_slow_to
meas tran wakes min v(wakers) from=$&p_slow_from to=$&p_slow_to
let i_drivers_slow = -1e6 * islow
let i_reference_fast = -1e6 * ireff
let i_reference_slow = -1e6 * irefs
echo "i_drivers_slow_ua = $&i_drivers_slow"
echo "i_reference_fast_ua = $&i_reference_fast"
echo "i_reference_slow_ua = $&i_reference_slow"
echo "wake_fast_v = $&wakef"
echo "wake_slow_v = $&wakes"
.endc

.end
