driver hand-over at WAKE

.param half = {vdd/2}
.param twake = 50n

* supply the drivers and the loads separately
vdrv vdd 0 {vdd}
vload vddl 0 {vdd}

* raise WAKE through 1 kohm with a 2 ns edge
vwake srcwake 0 pwl(0 0 {twake} 0 {twake+2n} {vdd})
rwake srcwake wake 1k

* set RANGE through 1 kohm, high for the fast pair and low for the slow driver
rrangef rangef vdd 1k
rranges ranges 0 1k

* hold IN low (open) or high (closed) through 2 kohm
rinopen inopen 0 2k
rinclose inclose vdd 2k

* own terminal above the rail and OPP low, the start-up pull-down closes the switch
vtermhigh srcth 0 {vdd+0.3}
vopplow srcol 0 -0.1
rtermhigh srcth termhigh 100
ropplow srcol opplow 100

* own terminal low and OPP above the rail, the start-up hold opens the switch
vtermlow srctl 0 -0.1
vopphigh srcoh 0 {vdd+0.1}
rtermlow srctl termlow 100
ropphigh srcoh opphigh 100

* open after WAKE from a closed gate, close after WAKE from an open gate, and the slow range
xopen inopen wake rangef opplow termhigh gfopen gsopen vdd 0 driver
xclose inclose wake rangef opphigh termlow gfclose gsclose vdd 0 driver
xslow inopen wake ranges opplow termhigh gfslow gsslow vdd 0 driver

* load the gates with the bridge segments
xlfo vddl gfopen vddl vddl sky130_fd_pr__pfet_01v8 L=0.18 W=700 nf=70
xlso vddl gsopen vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2
xlfc vddl gfclose vddl vddl sky130_fd_pr__pfet_01v8 L=0.18 W=700 nf=70
xlsc vddl gsclose vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2
xlfs vddl gfslow vddl vddl sky130_fd_pr__pfet_01v8 L=0.18 W=700 nf=70
xlss vddl gsslow vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2

.save v(wake) v(gfopen) v(gsopen) v(gfclose) v(gsclose) v(gfslow) v(gsslow) v(xopen.release) v(xopen.boost) i(vdrv)
.tran 0.05n 400n

* check the gates before WAKE
.meas tran gf_open_asleep_v find v(gfopen) at={twake}
.meas tran gf_close_asleep_v find v(gfclose) at={twake}

* time WAKE to each gate driven through VDD/2
.meas tran t_open_gf trig v(wake) val={half} rise=1 targ v(gfopen) val={half} rise=1
.meas tran t_open_gs trig v(wake) val={half} rise=1 targ v(gsopen) val={half} rise=1
.meas tran t_close_gf trig v(wake) val={half} rise=1 targ v(gfclose) val={half} fall=1
.meas tran t_close_gs trig v(wake) val={half} rise=1 targ v(gsclose) val={half} fall=1
.meas tran t_open_slow_gf trig v(wake) val={half} rise=1 targ v(gfslow) val={half} rise=1
.meas tran t_release trig v(wake) val={half} rise=1 targ v(xopen.release) val={half} rise=1
.meas tran t_wake_gf_ns param='max(t_open_gf, t_close_gf)*1e9'
.meas tran t_wake_gs_ns param='max(t_open_gs, t_close_gs)*1e9'
.meas tran t_wake_slow_gf_ns param='t_open_slow_gf*1e9'
.meas tran t_release_ns param='t_release*1e9'
.meas tran release_margin_ns param='t_release_ns-max(t_wake_gf_ns, t_wake_gs_ns)'

* check that the gates stay driven once the start-up devices have let go
.meas tran gf_open_min_v min v(gfopen) from={twake+100n} to=400n
.meas tran gf_close_max_v max v(gfclose) from={twake+100n} to=400n
.meas tran gf_slow_min_v min v(gfslow) from={twake+100n} to=400n
.meas tran boost_max_v max v(xopen.boost) from={twake+100n} to=400n

* supply current once awake, three drivers
.meas tran iawake avg i(vdrv) from=300n to=400n
.meas tran i_awake_ua param='-iawake*1e6'

.end
