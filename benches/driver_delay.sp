driver delay and supply current, both ranges

.param tfast = {1/6.78e6}
.param tslow = {1/125e3}
.param half = {vdd/2}

* supply each range and the loads separately
vfast vddf 0 {vdd}
vslow vdds 0 {vdd}
vload vddl 0 {vdd}

* drive the control levels through 1 kohm
rwakef wakef vddf 1k
rwakes wakes vdds 1k
rrangef rangef vddf 1k
rranges ranges 0 1k

* drive IN like a comparator, 2 kohm and 100 ps edges, the two sides half a cycle apart
vinf1 srcf1 0 pulse(0 {vdd} 20n 100p 100p 50n {tfast})
vinf2 srcf2 0 pulse(0 {vdd} {20n+tfast/2} 100p 100p 50n {tfast})
vins1 srcs1 0 pulse(0 {vdd} 2u 100p 100p 3u {tslow})
vins2 srcs2 0 pulse(0 {vdd} 5.5u 100p 100p 3u {tslow})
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
xf1 inf1 wakef rangef oppf1 oppf2 gff1 gsf1 vddf 0 driver
xf2 inf2 wakef rangef oppf2 oppf1 gff2 gsf2 vddf 0 driver
xs1 ins1 wakes ranges opps1 opps2 gfs1 gss1 vdds 0 driver
xs2 ins2 wakes ranges opps2 opps1 gfs2 gss2 vdds 0 driver

* load the gates with the bridge segments, F 560 um and S 20 um
xlff1 vddl gff1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.18 W=700 nf=70
xlsf1 vddl gsf1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2
xlff2 vddl gff2 vddl vddl sky130_fd_pr__pfet_01v8 L=0.18 W=700 nf=70
xlsf2 vddl gsf2 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2
xlfs1 vddl gfs1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.18 W=700 nf=70
xlss1 vddl gss1 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2
xlfs2 vddl gfs2 vddl vddl sky130_fd_pr__pfet_01v8 L=0.18 W=700 nf=70
xlss2 vddl gss2 vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2

.save v(inf1) v(gff1) v(gsf1) v(gfs1) i(vfast) i(vslow)
* A 1 ns step limit moves the delays by under 3 ps and the currents by under 0.6% against 0.1 ns.
.tran 0.1n 9.3u 0 1n

* time the edges of the third fast cycle
.param rise3 = {20n+2*tfast-1n}
.param fall3 = {20n+2*tfast+49n}
.meas tran t_on_gf trig v(inf1) val={half} rise=1 td={rise3} targ v(gff1) val={half} fall=1 td={rise3}
.meas tran t_on_gs trig v(inf1) val={half} rise=1 td={rise3} targ v(gsf1) val={half} fall=1 td={rise3}
.meas tran t_off_gf trig v(inf1) val={half} fall=1 td={fall3} targ v(gff1) val={half} rise=1 td={fall3}
.meas tran t_off_gs trig v(inf1) val={half} fall=1 td={fall3} targ v(gsf1) val={half} rise=1 td={fall3}
.meas tran t_on_gf_ns param='t_on_gf*1e9'
.meas tran t_on_gs_ns param='t_on_gs*1e9'
.meas tran t_off_gf_ns param='t_off_gf*1e9'
.meas tran t_off_gs_ns param='t_off_gs*1e9'

* average the supply current over whole cycles, both drivers together
.meas tran ifast avg i(vfast) from={2*tfast} to={7*tfast}
.meas tran islow avg i(vslow) from=1.2u to={1.2u+tslow}
.meas tran i_fast_ua param='-ifast*1e6'
.meas tran i_slow_ua param='-islow*1e6'

* check that GF stays high in the slow range
.meas tran gf_slow_min_v min v(gfs1) from=1.2u to={1.2u+tslow}

.end
