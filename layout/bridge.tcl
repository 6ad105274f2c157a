# Bridge layout

set grid 0.005
set pitch 0.48
set finger 10.0

# Convert microns to Magic's internal grid
proc u {x} {
    global grid
    return [expr {int(round($x / $grid))}]
}

# Paint one rectangle, corners in microns
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Draw one device with the kit's generator, its diffusion centred at x y.
# The generator centres the bounding box, so a device with gate contacts
# on one side only has its diffusion off centre by shift.
proc device {name type x y shift params} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}[dict merge [sky130::${type}_defaults] $params]
    select cell $name
    set cell [instance list celldef $name]
    delete
    getcell $cell child 0 0 parent [u $x] [u [expr {$y + $shift}]]
    identify $name
}

# Return the x of source/drain stripe k of a device of nf fingers centred at x
proc stripe {x nf k} {
    global pitch
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

# Merge the gate contacts of fingers first..last, centred at y, into one bar
proc gate_bar {x nf first last y} {
    set x1 [expr {[stripe $x $nf $first] + 0.075}]
    set x2 [expr {[stripe $x $nf [expr {$last + 1}]] - 0.075}]
    rect poly $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Drop a via1 column on a metal1 stripe, widening the stripe to enclose it
proc via_column {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.09}] [expr {$x + 0.13}] [expr {$y2 + 0.09}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Draw a tap ring with the kit's guard-ring generator, metal1 on its sides
proc guard {diff contact well x1 y1 x2 y2} {
    box values [u [expr {($x1 + $x2) / 2}]] [u [expr {($y1 + $y2) / 2}]] \
        [u [expr {($x1 + $x2) / 2}]] [u [expr {($y1 + $y2) / 2}]]
    set rules [dict merge $sky130::ruleset [dict create plus_diff_type $diff \
        plus_contact_type $contact sub_type $well viagl 100 viagr 100]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $rules
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

load bridge -silent
units internal
snap internal

# Set the floorplan, high side above the low side, both centred on x = 0.
# The generators put the gate contacts 0.32 um (pfet) and 0.275 um (nfet) beyond the diffusion.
set yp 16.0
set yn 0.0
set half [expr {$finger / 2}]
set gap 1.2
set x1s [expr {-($gap / 2 + $pitch)}]
set fast_half [expr {35 * $pitch}]
set x1f [expr {$x1s - $pitch - $gap - $fast_half}]
set x2s [expr {-$x1s}]
set x2f [expr {-$x1f}]
set pmos_pad [expr {$yp + $half + 0.32}]
set nmos_pad [expr {$yn + $half + 0.275}]

# Place the high-side switches, gate contacts on top
set fast {w 10 l 0.18 nf 70 guard 0 min_allc 0 topc 1 botc 0}
set slow {w 10 l 0.16 nf 2 guard 0 min_allc 0 topc 1 botc 0}
foreach {name x params nf} [list MP1F $x1f $fast 70 MP1S $x1s $slow 2 MP2S $x2s $slow 2 MP2F $x2f $fast 70] {
    device $name sky130_fd_pr__pfet_01v8 $x $yp 0.18 $params
    gate_bar $x $nf 0 [expr {$nf - 1}] $pmos_pad
    set high($name) [list $x $nf]
}
puts "bridge: high-side switches placed"

# Place the low side as two-finger units, MN1 and MN2 alternating.
# Each unit has its drain in the middle and shares its outer VSS stripes.
set units 30
set nmos_nf [expr {2 * $units}]
for {set j 0} {$j < $units} {incr j} {
    set x [expr {($j - ($units - 1) / 2.0) * 2 * $pitch}]
    if {$j % 2 == 0} {
        device MN1_$j sky130_fd_pr__nfet_01v8 $x $yn -0.155 {w 10 l 0.15 nf 2 guard 0 min_allc 0 topc 0 botc 1}
        gate_bar 0 $nmos_nf [expr {2 * $j}] [expr {2 * $j + 1}] [expr {-$nmos_pad}]
    } else {
        device MN2_$j sky130_fd_pr__nfet_01v8 $x $yn 0.155 {w 10 l 0.15 nf 2 guard 0 min_allc 0 topc 1 botc 0}
        gate_bar 0 $nmos_nf [expr {2 * $j}] [expr {2 * $j + 1}] $nmos_pad
    }
}
puts "bridge: low side placed"

# Strap the gate contacts of each high-side switch and take its gate up on metal2
set gate_exit [dict create MP1F [expr {$x1f + $fast_half - 1.0}] MP1S $x1s MP2S $x2s MP2F [expr {$x2f - $fast_half + 1.0}]]
set gate_port [dict create MP1F GP1F MP1S GP1S MP2S GP2S MP2F GP2F]
set top [expr {$yp + 9.0}]
foreach name {MP1F MP1S MP2S MP2F} {
    lassign $high($name) x nf
    rect m1 [expr {[stripe $x $nf 0] + 0.095}] [expr {$pmos_pad - 0.115}] \
        [expr {[stripe $x $nf $nf] - 0.095}] [expr {$pmos_pad + 0.485}]
    set xg [dict get $gate_exit $name]
    rect via1 [expr {$xg - 0.3}] [expr {$pmos_pad - 0.085}] [expr {$xg + 0.3}] [expr {$pmos_pad + 0.455}]
    rect m2 [expr {$xg - 0.4}] [expr {$pmos_pad - 0.185}] [expr {$xg + 0.4}] $top
    pin [dict get $gate_port $name] m2 [expr {$xg - 0.4}] [expr {$top - 0.8}] [expr {$xg + 0.4}] $top
}

# Take the high-side drains down and the sources up to metal2
set lower [list [expr {$yp - $half + 0.15}] [expr {$yp - 0.35}]]
set upper [list [expr {$yp + 0.35}] [expr {$yp + $half - 0.35}]]
foreach name {MP1F MP1S MP2S MP2F} {
    lassign $high($name) x nf
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            via_column [stripe $x $nf $k] {*}$lower
        } else {
            via_column [stripe $x $nf $k] {*}$upper
        }
    }
}

# Draw the n-tap ring of the high-side well and tie it to VOUT
set ring_p [expr {$x1f - $fast_half - 1.4}]
guard nsd nsc nwell $ring_p [expr {$yp - 6.0}] [expr {-$ring_p}] [expr {$yp + 7.0}]
via_column $ring_p {*}$lower
via_column [expr {-$ring_p}] {*}$lower
puts "bridge: high side strapped"

# Stack the source and drain plates on metal2 and metal3
proc plate {x1 y1 x2 y2} {
    rect m2 $x1 [expr {$y1 - 0.1}] $x2 [expr {$y2 + 0.1}]
    rect m3 $x1 [expr {$y1 - 0.1}] $x2 [expr {$y2 + 0.1}]
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.2}] [expr {$x2 - 0.1}] [expr {$y2 - 0.2}]
}

set xa1 [expr {[stripe $x1f 70 0] - 0.13}]
set xa2 [expr {[stripe $x1s 2 2] + 0.13}]
plate [expr {$ring_p - 0.3}] [lindex $lower 0] [expr {-$ring_p + 0.3}] [lindex $lower 1]
plate $xa1 [lindex $upper 0] $xa2 [lindex $upper 1]
plate [expr {-$xa2}] [lindex $upper 0] [expr {-$xa1}] [lindex $upper 1]

# Strap the low-side gates, MN2's on top to ACP and MN1's below to ACN
set xb1 [expr {[stripe 0 $nmos_nf 0] + 0.095}]
set xb2 [expr {[stripe 0 $nmos_nf $nmos_nf] - 0.095}]
foreach side {1 -1} {
    set y [expr {$side * $nmos_pad}]
    set y1 [expr {$y - $side * 0.115}]
    set y2 [expr {$y + $side * 0.485}]
    rect m1 $xb1 [expr {min($y1, $y2)}] $xb2 [expr {max($y1, $y2)}]
    set y1 [expr {$y - $side * 0.085}]
    set y2 [expr {$y + $side * 0.455}]
    rect via1 [expr {$xb1 + 0.05}] [expr {min($y1, $y2)}] [expr {$xb2 - 0.05}] [expr {max($y1, $y2)}]
}

# Take the low-side drains and sources to metal2 in three bands
set acp_band [list [expr {$yn + 1.9}] [expr {$yn + $half - 0.15}]]
set vss_band [list [expr {$yn - 1.3}] [expr {$yn + 1.3}]]
set acn_band [list [expr {$yn - $half + 0.15}] [expr {$yn - 1.9}]]
for {set k 0} {$k <= $nmos_nf} {incr k} {
    set x [stripe 0 $nmos_nf $k]
    if {$k % 2 == 0} {
        via_column $x {*}$vss_band
    } elseif {$k % 4 == 1} {
        via_column $x {*}$acp_band
    } else {
        via_column $x {*}$acn_band
    }
}

# Draw the p-tap ring of the low side and tie it to VSS
set ring_n [expr {[stripe 0 $nmos_nf 0] - 1.2}]
guard psd psc pwell $ring_n [expr {$yn - 6.8}] [expr {-$ring_n}] [expr {$yn + 6.8}]
via_column $ring_n {*}$vss_band
via_column [expr {-$ring_n}] {*}$vss_band

# Stack the low-side bands on metal2 and metal3
set xn [expr {-[stripe 0 $nmos_nf 0] + 0.13}]
plate [expr {-$xn}] [lindex $acp_band 0] $xn [expr {$nmos_pad + 0.55}]
plate [expr {$ring_n - 0.3}] [lindex $vss_band 0] [expr {-$ring_n + 0.3}] [lindex $vss_band 1]
plate [expr {-$xn}] [expr {-$nmos_pad - 0.55}] $xn [lindex $acn_band 1]
puts "bridge: low side strapped"

# Join each coil terminal's high-side plate to its low-side band on metal4
proc strap {x1 y1 x2 y2 landings} {
    rect m4 $x1 $y1 $x2 $y2
    foreach {ya yb} $landings {
        rect via3 [expr {$x1 + 0.1}] $ya [expr {$x2 - 0.1}] $yb
    }
}

set high_via [list [expr {[lindex $upper 0] + 0.1}] [expr {[lindex $upper 1] - 0.1}]]
set low_top [expr {[lindex $upper 1] + 0.1}]
strap -14.0 [expr {[lindex $acp_band 0] - 0.1}] -0.8 $low_top \
    [list [expr {[lindex $acp_band 0] + 0.1}] [expr {$nmos_pad + 0.35}]]
strap 0.8 [expr {-$nmos_pad - 0.65}] 14.0 $low_top \
    [list [expr {-$nmos_pad - 0.35}] [expr {[lindex $acn_band 1] - 0.1}]]

# Cover the high-side plates with metal4 as well
strap $xa1 [expr {[lindex $upper 0] - 0.1}] -0.8 $low_top $high_via
strap 0.8 [expr {[lindex $upper 0] - 0.1}] [expr {-$xa1}] $low_top $high_via
puts "bridge: coil terminals joined"

# Label the ports
set ygap [expr {($yn + 6.8 + $yp - 6.0) / 2}]
pin ACP m4 -8.0 [expr {$ygap - 0.5}] -6.0 [expr {$ygap + 0.5}]
pin ACN m4 6.0 [expr {$ygap - 0.5}] 8.0 [expr {$ygap + 0.5}]
pin VOUT m3 -0.4 [expr {$yp - 2.9}] 0.4 [expr {$yp - 2.1}]
pin VSS m3 -0.4 [expr {$yn - 0.4}] 0.4 [expr {$yn + 0.4}]

# Write the stream file into the working folder
gds write bridge
puts "bridge: wrote bridge.gds"
quit -noprompt
