* violin-bridge closings per cycle in both ranges

.include netlist/violin_bridge.spice
.include benches/coil.spice

* bench conditions, fast range first
.param freq=6.78e6 lcoil=12e-9 rload=1.5k cstore=1n preset=1 rhigh=1k rlow=1e12
.param rtank='30*2*3.141592653589793*freq*lcoil'
.param vtank='preset*vcoil*(rload/2)/(rload/2+rtank)'
.param vpreset='preset*0.9*vcoil'
.csparam p_freq={freq}
.csparam p_vcoil={vcoil}

* coil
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

.save v(vddc) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s) v(xdut.wake) v(store)

.control
set wr_singlescale
set wr_vecnames

* run the fast range from a preset tank and store, 20 cycles
* Only closings are counted, and WAKE rises within 4 cycles, so a 0.5 ns step limit and 20 cycles suffice.
tran 0.25n 2.950u 0 0.5n uic
rusage time
wrdata function_fast.txt v(vddc) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s) v(xdut.wake) v(store)
echo "freq_hz $&p_freq" > params_fast.txt
echo "vcoil_v $&p_vcoil" >> params_fast.txt

* run the slow range from an empty store and a coil at rest, 30 cycles
* WAKE rises by cycle 14 at every corner, so the 10 measured cycles come at least 6 cycles after it.
alterparam freq=125e3
alterparam lcoil=8.2e-6
alterparam rload=20k
alterparam cstore=10n
alterparam preset=0
alterparam rhigh=1e12
alterparam rlow=1k
reset
tran 10n 240u 0 20n uic
rusage time
wrdata function_slow.txt v(vddc) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s) v(xdut.wake) v(store)
echo "freq_hz $&p_freq" > params_slow.txt
echo "vcoil_v $&p_vcoil" >> params_slow.txt
.endc
.end
