* receiver coil

* Series L-R at Q 30 with its EMF, tuned by a parallel capacitor across the terminals. The EMF is set so that
* the open-circuit peak across TP-TN is vpeak. vtank0 presets the tank voltage (used with uic), at the phase
* where the inductor current is zero.
.subckt coil TP TN params: freq=6.78e6 lcoil=12n vpeak=1.7 vtank0=0 cin=2p qcoil=30
.param w0='2*3.141592653589793*freq' rcoil='w0*lcoil/qcoil' ctune='1/(w0*w0*lcoil)-cin'
.param ctotal='ctune+cin'
.param emf='vpeak*sqrt((1-w0*w0*lcoil*ctotal)**2+(w0*rcoil*ctotal)**2)'
vemf e1 TN sin(0 {emf} {freq})
lcoil e1 c1 {lcoil} ic=0
rcoil c1 TP {rcoil}
ctune TP TN {ctune} ic={vtank0}
.ends coil

* receiver coil preset by the operating point, for a run without uic
* An operating point shorts the inductor, so a 1 ps pulse in series with the EMF holds the tank at vtank0 for
* it. The transient then starts with the tank at vtank0 and almost no current in the inductor, at the phase
* where the EMF is zero, as the coil above does with uic.
.subckt coil_preset TP TN params: freq=6.78e6 lcoil=12n vpeak=1.7 vtank0=0 cin=2p qcoil=30
.param w0='2*3.141592653589793*freq' rcoil='w0*lcoil/qcoil' ctune='1/(w0*w0*lcoil)-cin'
.param ctotal='ctune+cin'
.param emf='vpeak*sqrt((1-w0*w0*lcoil*ctotal)**2+(w0*rcoil*ctotal)**2)'
vemf e1 e0 sin(0 {emf} {freq})
vhold e0 TN pwl(0 {vtank0} 1p 0)
lcoil e1 c1 {lcoil}
rcoil c1 TP {rcoil}
ctune TP TN {ctune}
.ends coil_preset

* receiver coil whose field ramps up linearly from zero over tramp
.subckt coil_ramp TP TN params: freq=6.78e6 lcoil=12n vpeak=1.7 tramp=20u cin=2p qcoil=30
.param w0='2*3.141592653589793*freq' rcoil='w0*lcoil/qcoil' ctune='1/(w0*w0*lcoil)-cin'
.param ctotal='ctune+cin'
.param emf='vpeak*sqrt((1-w0*w0*lcoil*ctotal)**2+(w0*rcoil*ctotal)**2)'
bemf e1 TN v={emf}*min(time/{tramp},1)*sin({w0}*time)
lcoil e1 c1 {lcoil} ic=0
rcoil c1 TP {rcoil}
ctune TP TN {ctune} ic=0
.ends coil_ramp
