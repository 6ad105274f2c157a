* violin-bridge device voltages on a light load

.include netlist/violin_bridge.spice
.include benches/coil.spice

* bench conditions, fast range on the slow range's 20 kohm load first
.param freq=6.78e6 lcoil=12e-9 rload=20k cstore=1n rhigh=1k rlow=1e12
.param rtank='30*2*3.141592653589793*freq*lcoil'
.param vtank='vcoil*(rload/2)/(rload/2+rtank)'
.param vpreset='0.95*vcoil'
.csparam p_freq={freq}

* coil, preset at its loaded amplitude
xcoil tp acn coil freq={freq} lcoil={lcoil} vpeak={vcoil} vtank0={-vtank}
vin tp acp 0

* rectifier, RANGE through 1 kohm
xdut acp acn vout vddc range 0 violin_bridge
rrange_high range vddc {rhigh}
rrange_low range 0 {rlow}
vmout vout store 0
vctl store vddc 0
cstore store 0 {cstore} ic={vpreset}
rload store 0 {rload}

.save v(acp) v(acn) v(vout) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s)

.control
set wr_singlescale
set wr_vecnames

* run the fast range, 60 cycles
tran 0.25n 8.85u 0 0.25n uic
rusage time
wrdata voltages_fast.txt v(acp) v(acn) v(vout) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s)

* run the slow range, 30 cycles
alterparam freq=125e3
alterparam lcoil=8.2e-6
alterparam cstore=10n
alterparam rhigh=1e12
alterparam rlow=1k
reset
tran 10n 240u 0 10n uic
rusage time
wrdata voltages_slow.txt v(acp) v(acn) v(vout) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s)
.endc
.end
