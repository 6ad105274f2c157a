# Comparator layout

set grid 0.005
set track 0.7
set diff_gap 0.7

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

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

# Draw one single-finger device with its gate contact below, its diffusion centred at x y.
# The generator centres the bounding box, so the diffusion sits 0.155 um (nfet) or 0.18 um
# (pfet) above the instance origin.
proc device {name model w l x y} {
    set type sky130_fd_pr__$model
    set shift [expr {[string match n* $model] ? 0.155 : 0.18}]
    set params [dict create w $w l $l nf 1 guard 0 min_allc 0 topc 0 botc 1]
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}[dict merge [sky130::${type}_defaults] $params]
    select cell $name
    set cell [instance list celldef $name]
    delete
    getcell $cell child 0 0 parent [u $x] [u [expr {$y - $shift}]]
    identify $name
}

# Drop a via1 on a metal1 line at a metal2 track
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.22}] [expr {$x + 0.13}] [expr {$y + 0.22}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw a tap strip with its metal1 and a metal2 rail on top
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "n"} {
        lassign {psd psc} diff contact
    } else {
        lassign {nsd nsc} diff contact
    }
    rect $diff $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
    rect $contact [expr {$x1 + 0.13}] [expr {$y - 0.085}] [expr {$x2 - 0.13}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.05}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.13}] [expr {$y - 0.085}] [expr {$x2 - 0.13}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.04}] [expr {$y - 0.145}] [expr {$x2 - 0.04}] [expr {$y + 0.145}]
    rect via1 [expr {$x1 + 0.2}] [expr {$y - 0.13}] [expr {$x2 - 0.2}] [expr {$y + 0.13}]
}

load comparator -silent
units internal
snap internal

# Rows from the bottom up. Each device is {name model w l left gate right}; left and right are
# the nets of its two diffusion stripes. Every row has its tap rail at the bottom, its gate
# tracks above the rail and its drain and source tracks above the devices.
set nfet nfet_01v8
set nlvt nfet_01v8_lvt
set pfet pfet_01v8
set plvt pfet_01v8_lvt

# Fast tail, kept apart from the pair
set tail_a {}
set tail_b {}
for {set k 0} {$k < 19} {incr k} {
    lappend tail_a [list MTF_$k $nlvt 1 1 VSS VBNF TAIL]
    lappend tail_b [list MTF_[expr {$k + 19}] $nlvt 1 1 VSS VBNF TAIL]
}
lappend tail_b [list MTS_0 $nfet 1 1 VSS NB TAIL] [list MTS_1 $nfet 1 1 VSS NB TAIL]

# NB units and the fast-range switches
set bias [list \
    [list MR1 $nfet 1 1 RS NB BP] [list MR2 $nfet 1 1 VSS NB RS] \
    [list MRF_0 $nfet 1 1 VSS NB RFD] [list MRF_1 $nfet 1 1 VSS NB RFD] \
    [list MRF_2 $nfet 1 1 VSS NB RFD] [list MRF_3 $nfet 1 1 VSS NB RFD] \
    [list MCBN2 $nfet 1 1 VSS NB VCD] [list MOKN $nfet 1 1 VSS NB NOKB] \
    [list MCBN1 $nfet 1 4 VSS NB VCP] \
    [list MNF0 $nlvt 1 1 VSS VBNF VBNF] [list MSF $nlvt 1 0.15 RFD RH BPF] \
    [list MSC $nlvt 0.42 0.15 VCD RH VCP]]

# Range decode and output pull-downs
set logic_n [list \
    [list MRI1N $nfet 0.42 0.15 VSS RANGE RL] [list MRI2N $nfet 0.42 0.15 VSS RL RH] \
    [list MNFOFF $nfet 0.42 0.15 VSS RL VBNF] [list MI2N $nfet 0.42 0.15 VSS X Z] \
    [list MNO1 $nfet 1.5 0.15 VSS Z OUT] [list MNO2 $nfet 0.42 0.15 OUT NOKB VSS]]

# Mirror load, each device split in two halves of W 1 in a common-centroid row with dummies.
# LVS adds the widths of parallel halves back to the table's W 2.
set mirror [list \
    [list DUMMY_N3 $nlvt 1 0.5 VSS VSS VSS] [list MN4_0 $nlvt 1 0.5 VSS C1 X] \
    [list MN3_0 $nlvt 1 0.5 VSS C1 C1] [list MN3_1 $nlvt 1 0.5 C1 C1 VSS] \
    [list MN4_1 $nlvt 1 0.5 X C1 VSS] [list DUMMY_N4 $nlvt 1 0.5 VSS VSS VSS]]

# Input pair in common centroid, M2 M1 M2 M1 M2 M1 M2, with a dummy at each end
set pair [list [list DUMMY_P0 $nfet 0.93 0.5 VSS VSS VSS]]
foreach {side k} {2 0 1 0 2 1 1 1 2 2 1 2 2 3} {
    if {$side == 1} {
        lappend pair [list M1_$k $nfet 0.93 0.5 TAIL INP D1]
    } else {
        lappend pair [list M2_$k $nfet 0.93 0.5 TAIL INN D2]
    }
}
lappend pair [list DUMMY_P1 $nfet 0.93 0.5 VSS VSS VSS]

# Cascodes, MC1 and MC2 side by side, and the VCP diode
set cascode [list \
    [list MC1 $plvt 2 0.35 D1 VCP C1] [list MC2 $plvt 2 0.35 X VCP D2] \
    [list MCB $plvt 0.42 2 VDD VCP VCP]]

# Slow folding sources in common centroid, MP2C MP1C MP1C MP2C twice
set fold_slow {}
foreach side {2 1 1 2 2 1 1 2} {
    lappend fold_slow [list MP${side}C_[llength $fold_slow] $plvt 1 1 VDD BP D$side]
}

# Fast folding sources, 30 and 21 units interleaved over three equal rows.
# Each row is symmetric about its centre, so both groups share one centroid.
set fold_fast {}
set pattern {1 1 2 1 2 1 2 1 2 1 2 1 2 1 2 1 1}
for {set row 0} {$row < 3} {incr row} {
    set devices {}
    foreach side $pattern {
        lappend devices [list MP${side}F_${row}_[llength $devices] $plvt 1 1 VDD BPF D$side]
    }
    lappend fold_fast $devices
}

# Slow and fast PMOS references with their cascodes, kept apart from the pair
set reference [list \
    [list MP0 $plvt 1 1 VDD BP DR0] [list MP0C $plvt 2 0.35 DR0 VCP BP] \
    [list MPF0 $plvt 1 1 VDD BPF DRF] [list MPFC $plvt 2 0.35 DRF VCP BPF] \
    [list MPFN $plvt 1 1 VDD BPF DRN] [list MPFNC $plvt 2 0.35 DRN VCP VBNF] \
    [list MPFOFF $plvt 0.42 0.35 VDD RH BPF]]

# Range decode, output pull-ups and the bias-present detector
set logic_p [list \
    [list MRI1P $plvt 0.42 0.35 VDD RANGE RL] [list MI2P $plvt 3 0.35 VDD X Z] \
    [list MPO1 $plvt 2 0.35 VDD NOKB NO1] [list MPO2 $plvt 1 0.5 NO1 Z OUT] \
    [list MRI2P $pfet 0.42 0.35 VDD RL RH] [list MOKP $pfet 2 0.15 VDD VDD NOKB]]

# name kind gate-tracks stripe-tracks devices. In the folding rows VDD runs between D1 and D2
# to shield the pair's drains from each other.
set rows [list \
    [list tail_a n {VBNF} {VSS TAIL} $tail_a] \
    [list tail_b n {VBNF NB} {VSS TAIL} $tail_b] \
    [list bias n {NB VBNF RH} {VSS RS BP RFD VCD NOKB VCP VBNF BPF} $bias] \
    [list logic_n n {RANGE RL X Z NOKB} {VSS RL RH VBNF Z OUT} $logic_n] \
    [list mirror n {C1} {VSS C1 X} $mirror] \
    [list pair n {INP INN} {VSS TAIL D1 D2} $pair] \
    [list cascode p {VCP} {VDD D1 C1 X D2 VCP} $cascode] \
    [list logic_p p {RANGE X NOKB Z RL} {VDD RL Z NO1 OUT RH NOKB} $logic_p] \
    [list fold_slow p {BP} {D1 VDD D2} $fold_slow] \
    [list fold_fast_0 p {BPF} {D1 VDD D2} [lindex $fold_fast 0]] \
    [list fold_fast_1 p {BPF} {D1 VDD D2} [lindex $fold_fast 1]] \
    [list fold_fast_2 p {BPF} {D1 VDD D2} [lindex $fold_fast 2]] \
    [list reference p {BP BPF RH VCP} {VDD DR0 DRF DRN BP BPF VBNF} $reference]]

# Return the width of a row of devices, from its first diffusion edge to its last
proc row_width {devices} {
    global diff_gap
    set x 0.0
    set model_before ""
    foreach device $devices {
        lassign $device dev model w l
        if {$model_before ne "" && $model ne $model_before} {
            set x [expr {$x + 0.8}]
        }
        set model_before $model
        set x [expr {$x + $l + 0.58 + $diff_gap}]
    }
    return [expr {$x - $diff_gap}]
}

# Align the rows on the right, next to the spines, so that short rows keep short tracks
set right 0.0
foreach row $rows {
    set right [expr {max($right, [row_width [lindex $row 4]])}]
}

# Place the rows and wire each terminal to its track.
# tracks(NET) collects {y x1 x2} of every metal2 track, for the spines below.
set base 0.0
set well_bottom ""
set well_top 0.0
set previous_kind n
array set tracks {}
foreach row $rows {
    lassign $row name kind gate_nets stripe_nets devices
    set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]

    # Leave room for the well edge between the NMOS and PMOS rows
    if {$kind ne $previous_kind} {
        set base [expr {$base + 1.2}]
        set well_bottom [expr {$base - 0.6}]
    }
    set previous_kind $kind

    # Set the heights of the tracks and the devices
    set pad_y [expr {$base + [llength $gate_nets] * $track + 0.45}]
    set diff_y [expr {$pad_y + ($kind eq "n" ? 0.275 : 0.32)}]
    set w_max 0
    foreach device $devices {
        set w_max [expr {max($w_max, [lindex $device 2])}]
    }
    set gate_y [dict create $supply $base]
    set k 1
    foreach net $gate_nets {
        dict set gate_y $net [expr {$base + $k * $track}]
        incr k
    }
    set stripe_y [dict create]
    set k 0
    foreach net $stripe_nets {
        dict set stripe_y $net [expr {$diff_y + $w_max + 0.6 + $k * $track}]
        incr k
    }

    # Place the devices left to right, wider apart where the model changes
    set row_start [expr {$right - [row_width $devices]}]
    set x $row_start
    set model_before ""
    set reach [dict create]
    foreach device $devices {
        lassign $device dev model w l left gate right_net
        if {$model_before ne "" && $model ne $model_before} {
            set x [expr {$x + 0.8}]
        }
        set model_before $model
        set width [expr {$l + 0.58}]
        set xc [expr {$x + $width / 2}]
        device $dev $model $w $l $xc [expr {$diff_y + $w / 2.0}]
        set x [expr {$x + $width + $diff_gap}]

        # Take the gate down to its track, or to the rail
        set yg [dict get $gate_y $gate]
        rect m1 [expr {$xc - 0.13}] [expr {$yg - 0.1}] [expr {$xc + 0.13}] $pad_y
        if {$gate ne $supply} {
            via1 $xc $yg
        }
        dict lappend reach $gate $xc

        # Take both stripes up to their tracks
        foreach net [list $left $right_net] side {-1 1} {
            set xs [expr {$xc + $side * ($l / 2.0 + 0.145)}]
            set ys [dict get $stripe_y $net]
            rect m1 [expr {$xs - 0.13}] [expr {$diff_y + $w - 0.2}] [expr {$xs + 0.13}] $ys
            via1 $xs $ys
            dict lappend reach "$net/s" $xs
        }
    }
    # Draw the tap strip under the whole row
    tap_strip $kind [expr {$row_start - 0.6}] [expr {$right + 0.6}] $base
    lappend tracks($supply) [list $base [expr {$row_start - 0.6}] [expr {$right + 0.6}]]

    # Record the tracks that carry a terminal
    dict for {key xs} $reach {
        set net [lindex [split $key /] 0]
        if {[string match */s $key]} {
            set y [dict get $stripe_y $net]
        } else {
            set y [dict get $gate_y $net]
            if {$net eq $supply} {
                continue
            }
        }
        lappend tracks($net) [list $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    set top [expr {$diff_y + $w_max + 0.6 + ([llength $stripe_nets] - 1) * $track + 0.25}]
    if {$kind eq "p"} {
        set well_top [expr {$top + 0.3}]
    }
    set base [expr {$top + 0.75}]
    puts "comparator: row $name placed"
}

# Draw one n-well over all PMOS rows
set well_right [expr {$right + 1.4}]
rect nwell -1.4 $well_bottom $well_right $well_top

# Run each net on a metal3 spine right of the rows, with a via2 on every track.
# Nets on one track only stay on metal2. The tracks are narrow and 0.38 um apart, which keeps
# the coupling between the pair's drains low.
set spine_x [expr {$right + 2.0}]
set pitch3 0.9
set ports {INP INN OUT RANGE NB VDD VSS}
set fast_nets {X Z C1 OUT D1 D2 TAIL}
set other_nets [lsort [array names tracks]]
foreach net $fast_nets {
    set other_nets [lsearch -all -inline -not -exact $other_nets $net]
}

# Put the nets of the turn-off path next to the rows, to keep their tracks short
foreach net [concat $fast_nets $other_nets] {
    set list $tracks($net)
    if {[llength $list] < 2 && [lsearch $ports $net] < 0} {
        lassign [lindex $list 0] y x1 x2
        rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
        continue
    }
    set ys {}
    foreach item $list {
        lassign $item y x1 x2
        rect m2 $x1 [expr {$y - 0.16}] [expr {$spine_x + 0.3}] [expr {$y + 0.16}]
        rect via2 [expr {$spine_x - 0.14}] [expr {$y - 0.14}] [expr {$spine_x + 0.14}] [expr {$y + 0.14}]
        lappend ys $y
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m3 [expr {$spine_x - 0.25}] $y1 [expr {$spine_x + 0.25}] $y2
    set spine($net) [list $spine_x $y1 $y2]
    set spine_x [expr {$spine_x + $pitch3}]
}
puts "comparator: nets wired"

# Label the ports on their spines
foreach net $ports {
    lassign $spine($net) x y1 y2
    set y [expr {($y1 + $y2) / 2}]
    pin $net m3 [expr {$x - 0.25}] [expr {$y - 0.4}] [expr {$x + 0.25}] [expr {$y + 0.4}]
}

# Write the stream file into the working folder
gds write comparator
puts "comparator: wrote comparator.gds"
quit -noprompt
