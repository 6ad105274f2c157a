* violin-bridge current-path resistance

.include netlist/violin_bridge.spice

* rail and gate drive
vout vout 0 {vdd}
vlow glow 0 0

* fast range path: F and S closed, the coil pushes 10 mA from ACN to ACP
xpath acp acn vout 0 glow glow vout vout bridge
ipath acn acp 10m

* slow range switch: S alone, 1 mA
xsmall acps acns vout 0 vout glow vout vout bridge
ismall acns acps 1m

.control
op
let r_path = (v(acp) - v(vout) - v(acn)) / 10m
let r_high = (v(acp) - v(vout)) / 10m
let r_low = -v(acn) / 10m
let r_s = (v(acps) - v(vout)) / 1m
echo "r_path_ohm = $&r_path"
echo "r_high_ohm = $&r_high"
echo "r_low_ohm = $&r_low"
echo "r_s_ohm = $&r_s"
.endc
.end
