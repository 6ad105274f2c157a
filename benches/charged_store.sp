* violin-bridge powered up into a charged store with the coil at rest

.include netlist/violin_bridge.spice
.include benches/coil.spice

* bench conditions
.param freq=6.78e6 lcoil=12e-9 rload=1.5k cstore=1n vstore=1.66
.csparam p_rload={rload}
.csparam p_vstore={vstore}

* coil network at rest, no field
xcoil tp acn coil freq={freq} lcoil={lcoil} vpeak=0 vtank0=0
vin tp acp 0

* rectifier, fast range, on a store charged to 1.66 V
xdut acp acn vout vddc range 0 violin_bridge
rrange range vddc 1k
vmout vout store 0
vctl store vddc 0
vcap cap store 0
cstore cap 0 {cstore} ic={vstore}
rload store 0 {rload}

* A 1 ns step limit moves the 10 ns peak by under 0.1% against 0.25 ns. The spike is still integrated
* with its charge, but its instantaneous peak moves by up to 3%.
.tran 0.1n 5u 0 1n uic
.save v(store) i(vcap) i(vmout) i(vctl) v(xdut.wake) v(xdut.gp1f) v(xdut.gp2f) v(acp) v(acn)

.control
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata charged_store.txt v(store) i(vcap) i(vmout) i(vctl) v(xdut.wake) v(xdut.gp1f) v(xdut.gp2f) v(acp) v(acn)
echo "rload_ohm $&p_rload" > params.txt
echo "vstore_v $&p_vstore" >> params.txt
.endc
.end
