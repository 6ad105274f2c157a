* violin-bridge with RANGE changed while running at 6.78 MHz

.include netlist/violin_bridge.spice
.include benches/coil.spice

* bench conditions, RANGE high to low after 10 cycles and back after 30
.param freq=6.78e6 lcoil=12e-9 rload=1.5k cstore=1n
.param period={1/freq}
.param tdown={10*period} tup={30*period} hold=0
.param rtank='30*2*3.141592653589793*freq*lcoil'
.param vtank='vcoil*(rload/2)/(rload/2+rtank)'
.param vpreset='0.9*vcoil'
.csparam p_freq={freq}
.csparam p_tdown={tdown}
.csparam p_tup={tup}
.csparam p_vcoil={vcoil}

* coil, preset at its loaded amplitude
xcoil tp acn coil freq={freq} lcoil={lcoil} vpeak={vcoil} vtank0={-vtank}
vin tp acp 0

* drive RANGE from the rail through 1 kohm with 10 ns edges
vlevel level 0 pwl(0 1 {tdown} 1 {tdown+10n} 0 {tup} 0 {tup+10n} 1)
brange rangesrc 0 v=v(vddc)*(1-hold)*v(level)
rrange rangesrc range 1k

* rectifier and store
xdut acp acn vout vddc range 0 violin_bridge
vmout vout store 0
vctl store vddc 0
cstore store 0 {cstore} ic={vpreset}
rload store 0 {rload}

.save v(vddc) v(range) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s) v(xdut.wake) v(xdut.out1) v(xdut.out2)

.control
set wr_singlescale
set wr_vecnames

* run RANGE switched both ways, 45 cycles
tran 0.25n 6.637u 0 0.25n uic
rusage time
wrdata range_switch.txt v(vddc) v(range) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s) v(xdut.wake) v(xdut.out1) v(xdut.out2)
echo "freq_hz $&p_freq" > params_switch.txt
echo "tdown_s $&p_tdown" >> params_switch.txt
echo "tup_s $&p_tup" >> params_switch.txt
echo "vcoil_v $&p_vcoil" >> params_switch.txt

* run RANGE held low, 30 cycles
alterparam hold=1
reset
tran 0.25n 4.425u 0 0.25n uic
rusage time
wrdata range_low.txt v(vddc) v(range) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s) v(xdut.wake) v(xdut.out1) v(xdut.out2)
echo "freq_hz $&p_freq" > params_low.txt
echo "vcoil_v $&p_vcoil" >> params_low.txt
.endc
.end
