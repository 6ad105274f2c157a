* violin-bridge with the field removed from a charged store

.include netlist/violin_bridge.spice

* bench conditions, fast range first
.param freq=6.78e6 lcoil=12e-9 rload=1.5k cstore=1n rhigh=1k rlow=1e12 cycles_on=20
.param pi=3.141592653589793 w0='2*pi*freq' rcoil='w0*lcoil/30' ctune='1/(w0*w0*lcoil)-2p'
.param emf='vcoil*sqrt((1-w0*w0*lcoil*(ctune+2p))**2+(w0*rcoil*(ctune+2p))**2)'
.param rtank='30*w0*lcoil' vtank='vcoil*(rload/2)/(rload/2+rtank)' vpreset='0.9*vcoil'
.param tcut='cycles_on/freq'
.csparam p_freq={freq}
.csparam p_rload={rload}
.csparam p_vcoil={vcoil}
.csparam p_tcut={tcut}

* coil of coil.spice whose EMF stops at the start of a cycle after cycles_on cycles
bemf e1 acn v='emf*sin(w0*time)*(time < tcut ? 1 : 0)'
lcoil e1 c1 {lcoil} ic=0
rcoil c1 acp {rcoil}
ctune acp acn {ctune} ic={-vtank}

* rectifier, RANGE through 1 kohm
xdut acp acn vout vddc range 0 violin_bridge
rrange_high range vddc {rhigh}
rrange_low range 0 {rlow}
vmout vout store 0
vctl store vddc 0
cstore store 0 {cstore} ic={vpreset}
rload store 0 {rload}

.save v(acp) v(acn) v(store) i(vmout) i(vctl) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s) v(xdut.wake)

.control
set wr_singlescale
set wr_vecnames

* run the fast range, 20 cycles with the field and 60 without
tran 0.25n 11.8u 0 0.25n uic
rusage time
wrdata removed_fast.txt v(acp) v(acn) v(store) i(vmout) i(vctl) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s) v(xdut.wake)
echo "freq_hz $&p_freq" > params_fast.txt
echo "rload_ohm $&p_rload" >> params_fast.txt
echo "tcut_s $&p_tcut" >> params_fast.txt

* run the slow range, 10 cycles with the field and 30 without
alterparam freq=125e3
alterparam lcoil=8.2e-6
alterparam rload=20k
alterparam cstore=10n
alterparam rhigh=1e12
alterparam rlow=1k
alterparam cycles_on=10
reset
tran 10n 320u 0 10n uic
rusage time
wrdata removed_slow.txt v(acp) v(acn) v(store) i(vmout) i(vctl) v(xdut.gp1f) v(xdut.gp1s) v(xdut.gp2f) v(xdut.gp2s) v(xdut.wake)
echo "freq_hz $&p_freq" > params_slow.txt
echo "rload_ohm $&p_rload" >> params_slow.txt
echo "tcut_s $&p_tcut" >> params_slow.txt
.endc
.end
