* violin-bridge PCE at 125 kHz

.include netlist/violin_bridge.spice
.include benches/coil.spice

* bench conditions
.param freq=125e3 lcoil=8.2e-6 rload=20k cstore=10n
.param rtank='30*2*3.141592653589793*freq*lcoil'
.param vtank='vcoil*(rload/2)/(rload/2+rtank)'
.param vpreset='0.9*vcoil'
.csparam p_freq={freq}
.csparam p_rload={rload}
.csparam p_cstore={cstore}
.csparam p_vcoil={vcoil}

* coil, preset at its loaded amplitude by the operating point
xcoil tp acn coil_preset freq={freq} lcoil={lcoil} vpeak={vcoil} vtank0={-vtank}
vin tp acp 0

* rectifier, slow range
xdut acp acn vout vddc range 0 violin_bridge
rrange range 0 1k

* meters to the store, kept apart so that the control current is not counted as reverse charge
vmout vout store 0
vctl store vddc 0
cstore store 0 {cstore}
rload store 0 {rload}

* start from an operating point with the store held at its preset and the reference guessed awake
* The guesses are the reference's operating point at tt, as in the 6.78 MHz bench, and the operating point
* settles each corner's own bias from them.
.include benches/reference_awake.spice
.ic v(store)={vpreset}

* run 10 cycles, 5 to settle and 5 to measure
* A 20 ns step limit moves PCE by under 0.1 points against 10 ns and halves the run. From the operating point
* the store moves under 0.5 mV over the measured cycles, and the figures come within 0.07 points of PCE of the
* earlier 15-cycle run from uic.
.tran 10n 80u 0 20n

.save v(acp) v(acn) v(store) i(vin) i(vmout) i(vctl) v(xdut.wake) v(xdut.gp1s) v(xdut.gp2s)

.control
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata pce.txt v(acp) v(acn) v(store) i(vin) i(vmout) i(vctl) v(xdut.wake) v(xdut.gp1s) v(xdut.gp2s)
echo "freq_hz $&p_freq" > params.txt
echo "rload_ohm $&p_rload" >> params.txt
echo "cstore_f $&p_cstore" >> params.txt
echo "vcoil_v $&p_vcoil" >> params.txt
.endc
.end
