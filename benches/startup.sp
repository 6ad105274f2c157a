* violin-bridge start-up at 6.78 MHz

.include netlist/violin_bridge.spice
.include benches/coil.spice

* bench conditions
.param freq=6.78e6 lcoil=12e-9 rload=1.5k cstore=1n
.csparam p_freq={freq}
.csparam p_vcoil={vcoil}

* coil at rest, EMF switched on at t = 0
xcoil tp acn coil freq={freq} lcoil={lcoil} vpeak={vcoil} vtank0=0
vin tp acp 0

* rectifier, fast range, from an empty store
xdut acp acn vout vddc range 0 violin_bridge
rrange range vddc 1k
vmout vout store 0
vctl store vddc 0
cstore store 0 {cstore} ic=0
rload store 0 {rload}

* run 70 cycles
* A 1 ns step limit moves the rise to 90% by under 1% against 0.25 ns and cuts the run by half. The measure
* refuses a final window in which the output still moves by 1% or more, so a start-up that ends too late for
* 70 cycles gives no figure.
.tran 0.25n 10.325u 0 1n uic
.save v(store) v(vddc) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s) v(xdut.wake)

.control
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(store) v(vddc) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s) v(xdut.wake)
echo "freq_hz $&p_freq" > params.txt
echo "vcoil_v $&p_vcoil" >> params.txt
.endc
.end
