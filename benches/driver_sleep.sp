driver asleep, gates passed to the opposite coil terminal

.param period = {1/6.78e6}
.param vstart = 0.5

* supply a start-up level and the corner level, each with its own load rail
vstart vdda 0 {vstart}
vrun vddc 0 {vdd}
vloada vddla 0 {vstart}
vloadc vddlc 0 {vdd}

* hold WAKE low and set RANGE through 1 kohm
rwakea wakea 0 1k
rwakec wakec 0 1k
rrangeaf rangeaf vdda 1k
rrangeas rangeas 0 1k
rrangecf rangecf vddc 1k
rrangecs rangecs 0 1k

* keep IN toggling as an unbiased comparator might, 2 kohm and 100 ps edges
vina srcina 0 pulse(0 {vstart} 20n 100p 100p 50n {period})
vinc srcinc 0 pulse(0 {vdd} 20n 100p 100p 50n {period})
rina srcina ina 2k
rinc srcinc inc 2k

* swing OPP from -0.1 V to the rail plus 0.1 V through 100 ohm
vopaf srcaf 0 sin({vcoil/2-0.05} {vcoil/2+0.05} 6.78e6)
vopas srcas 0 sin({vcoil/2-0.05} {vcoil/2+0.05} 6.78e6)
vopcf srccf 0 sin({vdd/2} {vdd/2+0.1} 6.78e6)
vopcs srccs 0 sin({vdd/2} {vdd/2+0.1} 6.78e6)
ropaf srcaf oppaf 100
ropas srcas oppas 100
ropcf srccf oppcf 100
ropcs srccs oppcs 100

* swing each driver's own terminal against OPP
vtma srctma 0 sin({vcoil/2-0.05} {-vcoil/2-0.05} 6.78e6)
vtmc srctmc 0 sin({vdd/2} {-vdd/2-0.1} 6.78e6)
rtma srctma terma 100
rtmc srctmc termc 100

* place a fast-range and a slow-range driver on each supply
xaf ina wakea rangeaf oppaf terma gfaf gsaf vdda 0 driver
xas ina wakea rangeas oppas terma gfas gsas vdda 0 driver
xcf inc wakec rangecf oppcf termc gfcf gscf vddc 0 driver
xcs inc wakec rangecs oppcs termc gfcs gscs vddc 0 driver

* hold both terminals of a coil at rest at 0.6 V, as a charged store pulls them
vrest srcrest 0 0.6
rrest srcrest rest 100
xrest inc wakec rangecf rest rest gfrest gsrest vddc 0 driver

* load the gates with the bridge segments
xlfaf vddla gfaf vddla vddla sky130_fd_pr__pfet_01v8 L=0.18 W=700 nf=70
xlsaf vddla gsaf vddla vddla sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2
xlfas vddla gfas vddla vddla sky130_fd_pr__pfet_01v8 L=0.18 W=700 nf=70
xlsas vddla gsas vddla vddla sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2
xlfcf vddlc gfcf vddlc vddlc sky130_fd_pr__pfet_01v8 L=0.18 W=700 nf=70
xlscf vddlc gscf vddlc vddlc sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2
xlfcs vddlc gfcs vddlc vddlc sky130_fd_pr__pfet_01v8 L=0.18 W=700 nf=70
xlscs vddlc gscs vddlc vddlc sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2
xlfrest vddlc gfrest vddlc vddlc sky130_fd_pr__pfet_01v8 L=0.18 W=700 nf=70
xlsrest vddlc gsrest vddlc vddlc sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2

.save v(oppaf) v(terma) v(gfaf) v(gsaf) v(gfas) v(oppcf) v(termc) v(gfcf) v(gscf) v(gfcs) v(gfrest) v(gsrest)
+ i(vstart) i(vrun) i(vopcf)
.tran 0.1n {5*period}

* sample at the OPP peak and trough of the fourth cycle
.param tpeak = {3.25*period}
.param ttrough = {3.75*period}

* follow OPP at the corner supply, fast range
.meas tran gf_low_v find v(gfcf) at={ttrough}
.meas tran gs_low_v find v(gscf) at={ttrough}
.meas tran gf_high_v find v(gfcf) at={tpeak}
.meas tran gs_high_v find v(gscf) at={tpeak}
.meas tran opp_low_v find v(oppcf) at={ttrough}
.meas tran opp_high_v find v(oppcf) at={tpeak}

* follow OPP at the corner supply, slow range
.meas tran gf_slow_low_v find v(gfcs) at={ttrough}
.meas tran gf_slow_high_v find v(gfcs) at={tpeak}

* follow OPP at the start-up supply, both ranges
.meas tran gf_low_startup_v find v(gfaf) at={ttrough}
.meas tran gs_low_startup_v find v(gsaf) at={ttrough}
.meas tran gf_high_startup_v find v(gfaf) at={tpeak}
.meas tran gf_slow_low_startup_v find v(gfas) at={ttrough}
.meas tran gf_slow_high_startup_v find v(gfas) at={tpeak}

* find the worst distance from OPP over whole cycles while the own terminal alone is above the rail
.meas tran gf_error_mv max par('(v(termc) > vdd && v(oppcf) < vdd ? abs(v(gfcf)-v(oppcf)) : 0)*1000') from={2*period} to={5*period}
.meas tran gs_error_mv max par('(v(termc) > vdd && v(oppcf) < vdd ? abs(v(gscf)-v(oppcf)) : 0)*1000') from={2*period} to={5*period}
.meas tran gf_error_startup_mv max par('(v(terma) > vstart && v(oppaf) < vstart ? abs(v(gfaf)-v(oppaf)) : 0)*1000')
+ from={2*period} to={5*period}
.meas tran gs_error_startup_mv max par('(v(terma) > vstart && v(oppaf) < vstart ? abs(v(gsaf)-v(oppaf)) : 0)*1000')
+ from={2*period} to={5*period}

* find how far each gate falls below the rail while the opposite terminal is above it
.meas tran gf_open_drop_mv max par('(v(oppcf) > vdd ? vdd-v(gfcf) : 0)*1000') from={2*period} to={5*period}
.meas tran gs_open_drop_mv max par('(v(oppcf) > vdd ? vdd-v(gscf) : 0)*1000') from={2*period} to={5*period}

* check that the gates of a coil at rest stay at the rail
.meas tran gf_rest_v min v(gfrest) from={2*period} to={5*period}
.meas tran gs_rest_v min v(gsrest) from={2*period} to={5*period}
.meas tran gf_rest_drop_mv param='(vdd-gf_rest_v)*1000'
.meas tran gs_rest_drop_mv param='(vdd-gs_rest_v)*1000'

* average the supply and OPP currents over whole cycles
.meas tran irun avg i(vrun) from={2*period} to={5*period}
.meas tran istart avg i(vstart) from={2*period} to={5*period}
.meas tran iopp avg i(vopcf) from={2*period} to={5*period}
.meas tran i_sleep_ua param='-irun*1e6'
.meas tran i_sleep_startup_ua param='-istart*1e6'
.meas tran i_opp_ua param='-iopp*1e6'

.end
