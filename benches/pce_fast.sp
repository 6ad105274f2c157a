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

* coil, preset at its loaded amplitude by the operating point
xcoil tp acn coil_preset freq={freq} lcoil={lcoil} vpeak={vcoil} vtank0={-vtank}
vin tp acp 0

* rectifier, fast range
xdut acp acn vout vddc range 0 violin_bridge
rrange range vddc 1k

* meters to the store, kept apart so that the control current is not counted as reverse charge
vmout vout store 0
vctl store vddc 0
cstore store 0 {cstore}
rload store 0 {rload}

* start from an operating point with the store held at its preset and the reference guessed awake
* The guesses are the reference's operating point at tt, and the operating point settles each corner's own
* bias from them. Started with uic instead, the driver's and the reference's nodes that no initial condition
* covered pulled WAKE low within 1 ns, and the gates, opened by it, drew the store some 300 mV down
* before WAKE rose again, so the run needed 25 cycles to settle before the measured ones.
.include benches/reference_awake.spice
.ic v(store)={vpreset}

* run 12 cycles, 7 to settle and 5 to measure
* From this start the store moves under 0.5 mV over the measured cycles in every corner and mismatch sample,
* and the figures come within 0.01 points of PCE and 0.05 points of reverse charge of a 20-cycle run.
.tran 0.25n 1.770u 0 0.25n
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
