* violin-bridge PCE at 6.78 MHz

.include netlist/violin_bridge.spice
.include benches/coil.spice

* bench conditions
.param freq=6.78e6 lcoil=12e-9 rload=1.5k cstore=1n
.param rtank='30*2*3.141592653589793*freq*lcoil'
.param vtank='vcoil*(rload/2)/(rload/2+rtank)'
.param vpreset='0.9*vcoil'
.csparam p_freq={freq}
.csparam p_rload={rload}
.csparam p_cstore={cstore}
.csparam p_vcoil={vcoil}

* coil, preset at its loaded amplitude
xcoil tp acn coil freq={freq} lcoil={lcoil} vpeak={vcoil} vtank0={-vtank}
vin tp acp 0

* rectifier, fast range
xdut acp acn vout vddc range 0 violin_bridge
rrange range vddc 1k

* meters to the store, kept apart so that the control current is not counted as reverse charge
vmout vout store 0
vctl store vddc 0
cstore store 0 {cstore} ic={vpreset}
rload store 0 {rload}

* run 30 cycles, 20 to settle and 10 to measure
.tran 0.25n 4.425u 0 0.25n uic
.save v(acp) v(acn) v(store) i(vin) i(vmout) i(vctl) v(xdut.wake) v(xdut.gp1f) v(xdut.gp2f)

.control
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata pce.txt v(acp) v(acn) v(store) i(vin) i(vmout) i(vctl) v(xdut.wake) v(xdut.gp1f) v(xdut.gp2f)
echo "freq_hz $&p_freq" > params.txt
echo "rload_ohm $&p_rload" >> params.txt
echo "cstore_f $&p_cstore" >> params.txt
echo "vcoil_v $&p_vcoil" >> params.txt
.endc
.end
