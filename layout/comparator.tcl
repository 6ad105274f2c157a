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

# Draw one device of nf fingers with its gate contacts below, its diffusion centred at x y.
# The generator centres the bounding box, so the diffusion sits 0.155 um (nfet) or 0.18 um
# (pfet) above the instance origin.
proc device {name model w l nf x y} {
    set type sky130_fd_pr__$model
    set shift [expr {[string match n* $model] ? 0.155 : 0.18}]
    set params [dict create w $w l $l nf $nf guard 0 min_allc 0 topc 0 botc 1]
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

# Rows from the bottom up. Each device is {name model w l gates stripes}, with the gate net of
# each finger and the net of each diffusion stripe from left to right. Neighbours of one size
# whose touching stripes carry the same net share that stripe. Every row has its tap rail at the
# bottom, its gate tracks above the rail and its drain and source tracks above the devices.
set nfet nfet_01v8
set nlvt nfet_01v8_lvt
set pfet pfet_01v8
set plvt pfet_01v8_lvt

# Return a single-finger device
proc single {name model w l left gate right} {
    return [list $name $model $w $l [list $gate] [list $left $right]]
}

# Return a two-finger unit of W 1 L 1 with its drain in the middle and its sources outside
proc unit {name model gate drain source} {
    return [list $name $model 1 1 [list $gate $gate] [list $source $drain $source]]
}

# Fast tail as two-finger units, MTS at the end of the second row
set tail_a {}
set tail_b {}
for {set k 0} {$k < 10} {incr k} {
    lappend tail_a [unit MTF_$k $nlvt VBNF TAIL VSS]
}
for {set k 10} {$k < 19} {incr k} {
    lappend tail_b [unit MTF_$k $nlvt VBNF TAIL VSS]
}
lappend tail_b [unit MTS $nfet NB TAIL VSS]

# NB units and the fast-range switches
set bias [list \
    [single MR1 $nfet 1 1 RS NB BP] [single MR2 $nfet 1 1 VSS NB RS] \
    [single MRF_0 $nfet 1 1 VSS NB RFD] [single MRF_1 $nfet 1 1 VSS NB RFD] \
    [single MRF_2 $nfet 1 1 VSS NB RFD] [single MRF_3 $nfet 1 1 VSS NB RFD] \
    [single MCBN2_0 $nfet 1 1 VSS NB VCD] [single MCBN2_1 $nfet 1 1 VCD NB VSS] \
    [single MCBN2_2 $nfet 1 1 VSS NB VCD] [single MCBN2_3 $nfet 1 1 VCD NB VSS] \
    [single MCBN2_4 $nfet 1 1 VSS NB VCD] [single MCBN2_5 $nfet 1 1 VCD NB VSS] \
    [single MOKN $nfet 1 1 VSS NB NOKB] \
    [single MCBN1 $nfet 1 4 VSS NB VCP] \
    [single MNF0_0 $nlvt 1 1 VSS VBNF VBNF] [single MNF0_1 $nlvt 1 1 VBNF VBNF VSS] \
    [single MNF0_2 $nlvt 1 1 VSS VBNF VBNF] [single MNF0_3 $nlvt 1 1 VBNF VBNF VSS] [single MSF $nlvt 1 0.15 RFD RH BPF] \
    [single MSC $nlvt 0.42 0.15 VCD RH VCP]]

# Range decode
set logic_n [list \
    [single MRI1N $nfet 0.42 0.15 VSS RANGE RL] [single MRI2N $nfet 0.42 0.15 VSS RL RH] \
    [single MNFOFF $nfet 0.42 0.15 VSS RL VBNF]]

# Input pair in common centroid, M2 M1 M2 M1 M2 M1 M2, with a dummy at each end
set pair [list [single DUMMY_P0 $nfet 0.93 0.5 VSS VSS VSS]]
foreach {side k} {2 0 1 0 2 1 1 1 2 2 1 2 2 3} {
    if {$side == 1} {
        lappend pair [single M1_$k $nfet 0.93 0.5 TAIL INP D1]
    } else {
        lappend pair [single M2_$k $nfet 0.93 0.5 TAIL INN D2]
    }
}
lappend pair [single DUMMY_P1 $nfet 0.93 0.5 VSS VSS VSS]
lappend pair [single MCL $nlvt 1 0.15 D1 RH D2]

# Mirror load as one two-finger device, MN3 and MN4 on a shared source between dummies of the
# same size, then the output pull-downs
set mirror [list \
    [single DUMMY_N3 $nlvt 2 1 VSS VSS VSS] \
    [list MN3_MN4 $nlvt 2 1 {C1 C1} {C1 VSS X}] \
    [single DUMMY_N4 $nlvt 2 1 VSS VSS VSS] \
    [single MI2N $nfet 0.42 0.15 VSS X Z] [single MNO1 $nfet 1.5 0.15 VSS Z OUT] \
    [single MNO2 $nfet 0.42 0.15 OUT NOKB VSS]]

# Output pull-ups, the VCP diode and the cascodes, which sit right above the pair
set cascode [list \
    [single MCB $plvt 0.42 2 VDD VCP VCP] \
    [single MPO1 $plvt 2 0.35 VDD NOKB NO1] [single MPO2 $plvt 1 0.5 NO1 Z OUT] \
    [single MI2P $plvt 1.5 0.35 VDD X Z] \
    [single MC2 $plvt 2 0.35 X VCP D2] [single MSR2 $plvt 2 0.35 D2 RL B2] [single MSE2 $plvt 2 0.35 B2 Z E2] \
    [single MC1 $plvt 2 0.35 C1 VCP D1] [single MSR1 $plvt 2 0.35 D1 RL B1] [single MSE1 $plvt 2 0.35 B1 Z E1]]

# Range decode and the bias-present detector
set logic_p [list \
    [single MRI1P $plvt 0.42 0.35 VDD RANGE RL] [single MRI2P $pfet 0.42 0.35 VDD RL RH] \
    [single MOKP $pfet 2 0.15 VDD VDD NOKB]]

# Folding sources as two-finger units, one drain net to a row. The D2 rows lie outside the D1
# rows and each row is nearly symmetric about its centre, so both sides share one centroid.
# The slow units C sit in the middle of each row, and H is the odd single finger of MP2F.
proc fold_row {side pattern} {
    global plvt fold_count
    set devices {}
    foreach kind $pattern {
        set name MP${side}${kind}_[incr fold_count]
        set gate [expr {$kind eq "F" ? "BPF" : "BP"}]
        if {$kind eq "H"} {
            lappend devices [single MP${side}F_$fold_count $plvt 1 1 D$side BPF VDD]
        } else {
            lappend devices [unit $name $plvt $gate D$side VDD]
        }
    }
    return $devices
}
set fold_count 0
set fold_d2_low [fold_row 2 {F F F C F F}]
set fold_d1_low [fold_row 1 {F F F F C F F F F}]
set fold_d1_high [fold_row 1 {F F F F C F F F F}]
set fold_d2_high [fold_row 2 {H F F C F F F}]

# Folding boost as two rows of ten units, one for each side
proc boost_row {side} {
    global plvt
    set devices {}
    for {set k 0} {$k < 10} {incr k} {
        lappend devices [unit MP${side}E_$k $plvt BPF E$side VDD]
    }
    return $devices
}
set boost_e1 [boost_row 1]
set boost_e2 [boost_row 2]

# Slow and fast PMOS references with their cascodes, kept apart from the pair. MPF0 is two pairs of
# units in series through FM, and the four units share their stripes.
set reference [list \
    [single MP0 $plvt 1 1 VDD BP DR0] [single MP0C $plvt 2 0.35 DR0 VCP BP] \
    [single MPF0A_0 $plvt 1 1 VDD BPF FM] [single MPF0B_0 $plvt 1 1 FM BPF DRF] \
    [single MPF0B_1 $plvt 1 1 DRF BPF FM] [single MPF0A_1 $plvt 1 1 FM BPF VDD] \
    [single MPFC $plvt 2 0.35 DRF VCP BPF] \
    [single MPFN_0 $plvt 1 1 VDD BPF DRN] [single MPFN_1 $plvt 1 1 DRN BPF VDD] \
    [single MPFN_2 $plvt 1 1 VDD BPF DRN] [single MPFN_3 $plvt 1 1 DRN BPF VDD] \
    [single MPFNC_0 $plvt 2 0.35 DRN VCP VBNF] [single MPFNC_1 $plvt 2 0.35 VBNF VCP DRN] \
    [single MPFNC_2 $plvt 2 0.35 DRN VCP VBNF] [single MPFNC_3 $plvt 2 0.35 VBNF VCP DRN] \
    [single MPFOFF $plvt 0.42 0.35 VDD RH BPF]]

# name kind gate-tracks stripe-tracks devices. A dash leaves a track empty, to keep fast nets
# apart, and a net after an equals sign runs over the devices' own diffusion. Rows without a
# supply track take their supply stripes up to the next row's tap rail.
set rows [list \
    [list bias n {NB VBNF RH} {RS BP RFD VCD NOKB VCP VBNF BPF} $bias] \
    [list logic_n n {RANGE RL} {RL RH VBNF} $logic_n] \
    [list tail_a n {VBNF} {=TAIL} $tail_a] \
    [list tail_b n {VBNF NB} {=TAIL} $tail_b] \
    [list pair n {INP INN RH} {=TAIL D1 - D2} $pair] \
    [list mirror n {NOKB Z C1 X} {X C1 Z OUT VSS} $mirror] \
    [list cascode p {X Z NOKB VCP RL} {X C1 Z OUT D2 - D1 NO1 VCP B2 B1 E2 E1} $cascode] \
    [list fold_d2_low p {BPF BP} {=D2} $fold_d2_low] \
    [list fold_d1_low p {BPF BP} {=D1} $fold_d1_low] \
    [list fold_d1_high p {BPF BP} {=D1} $fold_d1_high] \
    [list fold_d2_high p {BPF BP} {=D2} $fold_d2_high] \
    [list boost_e1 p {BPF} {=E1} $boost_e1] \
    [list boost_e2 p {BPF} {=E2} $boost_e2] \
    [list logic_p p {RANGE RL} {RL RH NOKB} $logic_p] \
    [list reference p {BP BPF RH VCP} {VDD DR0 DRF DRN BP BPF VBNF FM} $reference]]

# Return the first stripe x of each device of a row, counted from the row's left diffusion
# edge, and the row's width
proc row_place {devices} {
    global diff_gap
    set firsts {}
    set before {}
    set last_x 0.0
    foreach device $devices {
        lassign $device dev model w l gates stripes
        if {$before eq ""} {
            set first 0.145
        } else {
            lassign $before model_before w_before l_before net_before
            if {$model eq $model_before && $w == $w_before && $l == $l_before
                    && $net_before eq [lindex $stripes 0]} {
                set first $last_x
            } else {
                set gap [expr {$model eq $model_before ? $diff_gap : $diff_gap + 0.8}]
                set first [expr {$last_x + 0.29 + $gap}]
            }
        }
        lappend firsts $first
        set last_x [expr {$first + [llength $gates] * ($l + 0.29)}]
        set before [list $model $w $l [lindex $stripes end]]
    }
    return [list $firsts [expr {$last_x + 0.145}]]
}

# Align the rows on the right, next to the spines, so that short rows keep short tracks
set right 0.0
foreach row $rows {
    set right [expr {max($right, [lindex [row_place [lindex $row 4]] 1])}]
}
set left [expr {-0.6}]

# Place the rows and wire each terminal to its track.
# tracks(NET) collects {y x1 x2} of every metal2 track, for the spines below.
set base 0.0
set well_bottom ""
set well_top 0.0
set previous_kind n
array set tracks {}
foreach row $rows next [lrange $rows 1 end] {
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
        if {[string index $net 0] eq "="} {
            dict set stripe_y [string range $net 1 end] [expr {$diff_y + $w_max / 2.0}]
            continue
        }
        dict set stripe_y $net [expr {$diff_y + $w_max + 0.6 + $k * $track}]
        incr k
    }
    set top [expr {$diff_y + $w_max + 0.6 + ($k - 1) * $track + 0.25}]
    if {![dict exists $stripe_y $supply]} {
        if {[lindex $next 1] ne $kind} {
            error "row $name has no supply track and no row of its kind above it"
        }
        dict set stripe_y $supply [expr {$top + 0.75}]
    }

    # Place the devices left to right
    lassign [row_place $devices] firsts width
    set row_start [expr {$right - $width}]
    set reach [dict create]
    set wired [dict create]
    foreach device $devices first $firsts {
        lassign $device dev model w l gates stripes
        set pitch [expr {$l + 0.29}]
        set nf [llength $gates]
        set x0 [expr {$row_start + $first}]
        device $dev $model $w $l $nf [expr {$x0 + $nf * $pitch / 2}] [expr {$diff_y + $w / 2.0}]

        # Take each gate down to its track, or to the rail
        for {set k 0} {$k < $nf} {incr k} {
            set gate [lindex $gates $k]
            set xg [expr {$x0 + ($k + 0.5) * $pitch}]
            set yg [dict get $gate_y $gate]
            rect m1 [expr {$xg - 0.13}] [expr {$yg - 0.1}] [expr {$xg + 0.13}] $pad_y
            if {$gate ne $supply} {
                via1 $xg $yg
            }
            dict lappend reach $gate $xg
        }

        # Take each stripe up to its track, a shared stripe once
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $stripes $k]
            set xs [expr {$x0 + $k * $pitch}]
            set key [format %.3f $xs]
            if {[dict exists $wired $key]} {
                continue
            }
            dict set wired $key $net
            set ys [dict get $stripe_y $net]
            if {$ys > $diff_y + $w} {
                rect m1 [expr {$xs - 0.13}] [expr {$diff_y + $w - 0.2}] [expr {$xs + 0.13}] $ys
            }
            if {$net eq $supply && [lsearch $stripe_nets $supply] < 0} {
                continue
            }
            via1 $xs $ys
            dict lappend reach "$net/s" $xs
        }
    }

    # Draw the tap strip across the whole cell
    tap_strip $kind $left [expr {$right + 0.6}] $base
    lappend tracks($supply) [list $base $left [expr {$right + 0.6}]]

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
# Nets on one track only stay on metal2.
set spine_x [expr {$right + 0.9}]
set pitch3 0.9
set ports {INP INN OUT RANGE NB VDD VSS}
set fast_nets {X Z C1 OUT D1 D2 TAIL}
set other_nets [lsort [array names tracks]]
foreach net $fast_nets {
    set other_nets [lsearch -all -inline -not -exact $other_nets $net]
}

# Put the nets of the turn-off path next to the rows, the high-impedance ones first. An empty
# place between the spines of D1 and D2 cuts their coupling.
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
    set spine_x [expr {$spine_x + ($net eq "D1" ? 2 * $pitch3 : $pitch3)}]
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
