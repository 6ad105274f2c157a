* violin-bridge start-up from a 1.2 V coil, just above the wake threshold

.include netlist/violin_bridge.spice
.include benches/coil.spice

* bench conditions
.param freq=6.78e6 lcoil=12e-9 rload=1.5k cstore=1n vlow=1.2
.csparam p_freq={freq}
.csparam p_vcoil={vlow}

* coil at rest, EMF switched on at t = 0
xcoil tp acn coil freq={freq} lcoil={lcoil} vpeak={vlow} vtank0=0
vin tp acp 0

* rectifier, fast range, from an empty store
xdut acp acn vout vddc range 0 violin_bridge
rrange range vddc 1k
vmout vout store 0
vctl store vddc 0
cstore store 0 {cstore} ic=0
rload store 0 {rload}

* 136 cycles
* Only falls of WAKE and closings are counted, and a 0.5 ns step limit gives the same counts as 0.25 ns.
.tran 0.25n 20u 0 0.5n uic
.save v(store) v(vddc) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s) v(xdut.wake)

.control
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(store) v(vddc) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s) v(xdut.wake)
echo "freq_hz $&p_freq" > params.txt
echo "vcoil_v $&p_vcoil" >> params.txt
.endc
.end
