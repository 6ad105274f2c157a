open high side and low side of the bridge against their drive, for the model's switches

* hold the rail, and both high sides of each copy open with their gates at the rail
vout vout 0 {vdd}

* push current from ACP into VOUT through the open high side, its body diode and its channel
* ACN is held at 0 V, so that neither low-side device carries current
xdiode acpd acnd vout 0 vout vout vout vout bridge
vacnd acnd 0 0
idiode 0 acpd 0

* drive the gate of MN2 from ACP, and draw the current-path bench's 10 mA out of ACN through MN2 from VSS
xlow acpl acnl vout 0 vout vout vout vout bridge
vgate acpl 0 {vdd}
ilow acnl 0 10m

.control
set wr_singlescale
set wr_vecnames

* sweep the diode current up to 25 mA, past the 23 mA peak of a conducting switch at 6.78 MHz
dc idiode 0 25m 0.1m
rusage time
wrdata diode.txt v(acpd) v(vout)

* sweep the low side's gate from 0.9 V, where 10 mA still leaves the device in triode, to 2.0 V
dc vgate 0.9 2.0 10m
rusage time
wrdata low.txt v(acpl) v(acnl)
.endc

.end
