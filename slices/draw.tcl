namespace eval draw {
    variable scale 200              ;# Magic internal units per micron (0.005 um)
    variable ports {}               ;# ports drawn in the current cell
}

# UNITS

proc draw::units {value} {
    variable scale
    set steps [expr {$value * $scale}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        error "draw: $value um is off the 0.005 um grid"
    }
    return $whole
}

proc draw::box {x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "draw: empty rectangle $x1 $y1 $x2 $y2"
    }
    magic::box values [units $x1] [units $y1] [units $x2] [units $y2]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# A square cut of SIZE centred on (x, y).
proc draw::cut {layer size x y} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw::centred {layer width height x y} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

proc draw::mid {rectangle axis} {
    lassign $rectangle x1 y1 x2 y2
    if {$axis eq "x"} {
        return [expr {($x1 + $x2) / 2.0}]
    }
    return [expr {($y1 + $y2) / 2.0}]
}

# CELLS

proc draw::new_cell {name} {
    magic::load $name -silent
    magic::drc off
    magic::snap internal
}

proc draw::boundary {width height} {
    magic::property FIXED_BBOX "0 0 [units $width] [units $height]"
}

# The frame every slice shares: rails, n-well and the CLK line.
proc draw::frame {width} {
    set height $::template::height
    set rail $::template::rail_width
    rect met1 0 0 $width $rail
    rect met1 0 [expr {$height - $rail}] $width $height
    rect nwell 0 $::template::well_bottom $width $height
    set half [expr {$::template::clk_width / 2.0}]
    rect met1 0 [expr {$::template::clk_y - $half}] $width [expr {$::template::clk_y + $half}]
    boundary $width $height
}

# PORTS

# The label covers exactly the pin shape, so that lef write -pinonly gives that shape.
proc draw::port {name layer x1 y1 x2 y2 index direction {use signal}} {
    box $x1 $y1 $x2 $y2
    magic::label $name FreeSans 20 0 0 0 c $layer
    magic::select area label
    magic::port make $index
    magic::port class $direction
    magic::port use $use
    magic::select clear
    lappend ::draw::ports [list $name $layer [list $x1 $y1 $x2 $y2] $direction $use]
}

proc draw::rail_ports {width vdd_index vss_index} {
    set height $::template::height
    set rail $::template::rail_width
    port VDD met1 0 [expr {$height - $rail}] $width $height $vdd_index inout power
    port VSS met1 0 0 $width $rail $vss_index inout ground
}

proc draw::clock_port {width index} {
    set half [expr {$::template::clk_width / 2.0}]
    port CLK met1 0 [expr {$::template::clk_y - $half}] $width [expr {$::template::clk_y + $half}] \
        $index input clock
}

# met2 pad of a signal pin, centred on met2 track k in the pin row and
# labelled over exactly the pad. Returns the pad.
proc draw::pin_pad {name k index direction} {
    set x [::template::met2_track $k]
    set y $::template::pin_y
    lassign $::template::pad_met2 w h
    set pad [list [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]]
    rect met2 {*}$pad
    port $name met2 {*}$pad $index $direction
    return $pad
}

# Signal pin: li1 up through mcon, met1 and via1 to a met2 pad centred on
# met2 track k in the pin row.
proc draw::pin_stack {name k index direction} {
    set x [::template::met2_track $k]
    set y $::template::pin_y
    cut mcon $::template::mcon_size $x $y
    centred met1 {*}$::template::pad_met1 $x $y
    cut via1 $::template::via1_size $x $y
    pin_pad $name $k $index $direction
    return [list $x $y]
}

# Input pin on met2 track k for a gate pad beside the track: via1 on a turned
# met1 landing, and met1 across to an mcon on the pad. The mcon's met1 is
# enclosed by 0.06 across and 0.03 along it, so that over a raised pad it still
# keeps 0.14 under the CLK line. The pad's li1 is stretched down to the mcon
# where the pad sits too high for that. A pad far from its track takes the
# 0.06 above and below instead, so that the bar keeps 0.14 from the landing
# of the pin beside it.
proc draw::input_pin {name k index pad {distance near}} {
    switch -- $distance {
        near { lassign {0.06 0.03} along across }
        far { lassign {0.03 0.06} along across }
        default { error "draw: pin $name is $distance from its pad, not near or far" }
    }
    set x [::template::met2_track $k]
    set y $::template::pin_y
    set half [expr {$::template::mcon_size / 2.0}]
    lassign $::template::pad_met1 long short
    pin_pad $name $k $index input
    cut via1 $::template::via1_size $x $y
    centred met1 $short $long $x $y

    lassign $pad px1 py1 px2 py2
    set px [expr {($px1 + $px2) / 2.0}]
    set ceiling [expr {$::template::clk_y - $::template::clk_width / 2.0 - 0.14 - 0.03 - $half}]
    set py [expr {min(max($y, $py1 + $half), $ceiling)}]
    rect li1 $px1 [expr {min($py1, $py - $half)}] $px2 $py2
    cut mcon $::template::mcon_size $px $py
    rect met1 [expr {min($px - $half - $along, $x)}] [expr {$py - $half - $across}] \
        [expr {max($px + $half + $along, $x)}] [expr {$py + $half + $across}]
    return [list $x $y]
}

# DEVICES

# Places one of Magic's sky130 generator cells, one finger with no gate
# contact, with the lower left corner of its diffusion at (x, y). Returns the
# rectangles of its diffusion, of the li1 on its left and right contact
# columns, and of its gate poly, which ends 0.13 past the diffusion.
# The generator draws 0.42 um for anything narrower and only prints a
# message, so a narrower width is refused here.
proc draw::mos {kind name x y w l} {
    switch -- $kind {
        nfet_01v8 { set origin {0 0.13} }
        pfet_01v8 - pfet_01v8_hvt { set origin {0.18 0.31} }
        default { error "draw: unknown device $kind" }
    }
    if {$w < $::template::wmin - 1e-9} {
        error "draw: $name ($kind) width $w um is under the least width $::template::wmin um"
    }
    if {$l < $::template::lmin - 1e-9} {
        error "draw: $name ($kind) length $l um is under the least length $::template::lmin um"
    }
    foreach value [list $x $y $w $l] {
        units $value
    }

    lassign $origin dx dy
    set ox [units [expr {$x - $dx}]]
    set oy [units [expr {$y - $dy}]]
    magic::box values $ox $oy $ox $oy
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l m 1 nf 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0

    set top [expr {$y + $w}]
    set gate_x1 [expr {$x + 0.29}]
    set gate_x2 [expr {$gate_x1 + $l}]
    set cy1 [expr {$y - 0.02}]
    set cy2 [expr {$top + 0.02}]
    return [dict create \
        diff [list $x $y [expr {$gate_x2 + 0.29}] $top] \
        left [list [expr {$x + 0.06}] $cy1 [expr {$x + 0.23}] $cy2] \
        right [list [expr {$gate_x2 + 0.06}] $cy1 [expr {$gate_x2 + 0.23}] $cy2] \
        gate [list $gate_x1 [expr {$y - 0.13}] $gate_x2 [expr {$top + 0.13}]]]
}

# One diffusion of one-finger generator cells, given left to right as
# {name centre w} with L 0.15. nfets stand on the nfet row and pfets hang from
# the highest pfet diffusion edge. Each cell is flattened in place, so that
# the columns between devices can be mended. Returns each device by name
# (diff, left, right, gate, centre, w, and for an nfet the least height of its
# pad's licon) and the li1 of the contact columns, left to right, as columns.
proc draw::chain {kind devices} {
    if {$kind ni {nfet_01v8 pfet_01v8}} {
        error "draw: a chain of $kind is not drawn"
    }
    set l $::template::lmin
    set side [expr {0.29 + $l / 2.0}]   ;# gate centre to the diffusion end

    # CELLS
    set chain [dict create]
    set order {}
    foreach device $devices {
        lassign $device name centre w
        if {[llength $order]} {
            set spacing [expr {$centre - [dict get $chain [lindex $order end] centre]}]
            if {$spacing < $::template::chain_pitch - 1e-9 || $spacing > 2 * $side - 1e-9} {
                error "draw: $name stands [format %.3f $spacing] um from the gate before it,\
                    and a chain needs $::template::chain_pitch to under [expr {2 * $side}] um"
            }
        }
        if {$kind eq "nfet_01v8"} {
            set y [expr {$::template::nrow_y + 0.13}]
        } else {
            set y [expr {$::template::pdiff_top - $w}]
        }
        set placed [mos $kind $name [expr {$centre - $side}] $y $w $l]
        magic::select clear
        magic::select cell $name
        magic::flatten -doinplace
        magic::select clear
        dict set placed centre $centre
        dict set placed w $w
        dict set chain $name $placed
        lappend order $name
    }

    # COLUMNS
    set columns [list [dict get $chain [lindex $order 0] left]]
    foreach before [lrange $order 0 end-1] after [lrange $order 1 end] {
        lappend columns [chain_column $kind [dict get $chain $before] [dict get $chain $after]]
    }
    lappend columns [dict get $chain [lindex $order end] right]
    dict set chain columns $columns

    # PADS
    if {$kind eq "nfet_01v8"} {
        for {set i 0} {$i < [llength $order]} {incr i} {
            set beside {}
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j < [llength $order]} {
                    lappend beside [dict get $chain [lindex $order $j]]
                }
            }
            set name [lindex $order $i]
            dict set chain $name pad [pad_height [dict get $chain $name] \
                [lrange $columns $i [expr {$i + 1}]] $beside]
        }
    }
    return $chain
}

# The contact column shared by two neighbouring devices of a chain. A gap
# between their contacts is filled. Beside a narrower device the wider
# diffusion is cut back to step_reach past its own gate, and the column's
# contacts are kept to the narrower height. Returns the column's li1.
proc draw::chain_column {kind a b} {
    set diffusion [expr {$kind eq "nfet_01v8" ? "ndiff" : "pdiff"}]
    lassign [dict get $a right] x1 y1 gap_x1 y2
    lassign [dict get $b left] gap_x2 . x2

    # STEP
    if {[dict get $a w] != [dict get $b w]} {
        if {[dict get $a w] > [dict get $b w]} {
            lassign [list $a $b] wide narrow
            set cut [list [expr {[lindex [dict get $a gate] 2] + $::template::step_reach}] \
                [lindex [dict get $b gate] 0]]
        } else {
            lassign [list $b $a] wide narrow
            set cut [list [lindex [dict get $a gate] 2] \
                [expr {[lindex [dict get $b gate] 0] - $::template::step_reach}]]
        }
        lassign [dict get $narrow diff] . ny1 . ny2
        lassign [dict get $wide diff] . wy1 . wy2
        lassign [trim_column [list $x1 [expr {$wy1 - 0.02}] $x2 [expr {$wy2 + 0.02}]] \
            [expr {$ny1 + 0.06}] [expr {$ny2 - 0.06}]] . y1 . y2
        foreach {from to} [list $wy1 $ny1 $ny2 $wy2] {
            if {$to > $from} {
                box [lindex $cut 0] $from [lindex $cut 1] $to
                magic::erase $diffusion
            }
        }
    }

    # GAP
    if {$gap_x2 > $gap_x1} {
        rect li1 $gap_x1 $y1 $gap_x2 $y2
        rect ${diffusion}c $gap_x1 [expr {$y1 + 0.08}] $gap_x2 [expr {$y2 - 0.08}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Least height of the licon of an nfet's pad: pad_clearance over the columns
# beside it, 0.19 over its own diffusion (licon.14), and beside a wider device
# licon.14 and poly.4 (0.075) from the wide part, corner to corner.
proc draw::pad_height {device columns beside} {
    set centre [dict get $device centre]
    lassign [dict get $device diff] . . . top
    set bottom [expr {$top + 0.19}]
    foreach column $columns {
        set bottom [expr {max($bottom, [lindex $column 3] + $::template::pad_clearance)}]
    }
    foreach other $beside {
        if {[dict get $other w] <= [dict get $device w]} continue
        lassign [dict get $other gate] gx1 . gx2
        lassign [dict get $other diff] . . . wide_top
        if {$gx1 > $centre} {
            set edge [expr {$gx1 - $::template::step_reach}]
        } else {
            set edge [expr {$gx2 + $::template::step_reach}]
        }
        foreach reach {0.085 0.135} rule {0.19 0.075} lift {0 0.08} {
            set dx [expr {abs($edge - $centre) - $reach}]
            if {$dx < $rule} {
                set bottom [expr {max($bottom, $wide_top + sqrt($rule ** 2 - $dx ** 2) + $lift)}]
            }
        }
    }
    set grid $::template::grid
    return [expr {ceil($bottom / $grid - 1e-6) * $grid}]
}

# Cuts a contact column back to contacts from y1 to y2, with li1 0.08 past
# them (li.5). The diffusion stays. Returns the column's li1.
proc draw::trim_column {column y1 y2} {
    lassign $column x1 cy1 x2 cy2
    set bottom [expr {$y1 - 0.08}]
    set top [expr {$y2 + 0.08}]
    if {$cy1 < $bottom} {
        box $x1 $cy1 $x2 $y1
        magic::erase locali
        rect li1 $x1 $bottom $x2 $y1
    }
    if {$cy2 > $top} {
        box $x1 $y2 $x2 $cy2
        magic::erase locali
        rect li1 $x1 $y2 $x2 $top
    }
    return [list $x1 $bottom $x2 $top]
}

# Pad on top of a chain gate: poly 0.27 x 0.33 around a licon (licon.8 and
# licon.8a), joined to the gate, and li1 0.17 x 0.33 over it. The licon's
# bottom is the least height the chain found for it unless another is given.
# Returns the li1.
proc draw::chain_pad {device {bottom ""}} {
    lassign [dict get $device gate] gx1 . gx2 gate_top
    if {$bottom eq ""} {
        set bottom [dict get $device pad]
    }
    set x [dict get $device centre]
    set size $::template::mcon_size
    set pad_bottom [expr {$bottom - 0.08}]
    set pad_top [expr {$bottom + $size + 0.08}]
    if {$pad_bottom > $gate_top} {
        rect poly $gx1 [expr {$gate_top - 0.01}] $gx2 $pad_bottom
    }
    rect poly [expr {$x - 0.135}] $pad_bottom [expr {$x + 0.135}] $pad_top
    cut polycont $size $x [expr {$bottom + $size / 2.0}]
    set li [list [expr {$x - $size / 2.0}] $pad_bottom [expr {$x + $size / 2.0}] $pad_top]
    rect li1 {*}$li
    return $li
}

# The half keeper MPK, with its diffusion ending at the right side clearance
# of a slice WIDTH wide and its top at keeper_top. Its gate pad stands under
# the diffusion at pad_x, and li1 climbs from the pad over the gate to an mcon
# on Y's met1, which is drawn across from output. Its source goes to VDD.
# Returns the li1 of its drain, the left column.
proc draw::keeper {width pad_x output} {
    set w $::template::keeper_w
    set l $::template::keeper_l
    set x [expr {$width - $::template::edge_clearance - 0.58 - $l}]
    set y [expr {$::template::keeper_top - $w}]
    set keeper [mos pfet_01v8_hvt MPK $x $y $w $l]
    lassign [dict get $keeper gate] gx1 gy1 gx2
    if {$pad_x - 0.165 < $gx1 || $pad_x + 0.165 > $gx2} {
        error "draw: keeper pad at $pad_x um is not under the gate from $gx1 to $gx2 um"
    }

    # PAD
    # The poly encloses the licon by 0.08 at the sides and only 0.05 below
    # (licon.8a), so that a chain pad at its usual height right under it
    # keeps 0.21 of poly (poly.2).
    set size $::template::mcon_size
    set half [expr {$size / 2.0}]
    set cut_top [expr {$y - 0.235}]   ;# licon.9 with psdm.5a
    set cut_bottom [expr {$cut_top - $size}]
    rect poly [expr {$pad_x - $half - 0.08}] [expr {$cut_bottom - 0.05}] \
        [expr {$pad_x + $half + 0.08}] [expr {$gy1 + 0.01}]
    cut polycont $size $pad_x [expr {$cut_bottom + $half}]

    # GATE TO Y
    set bar_y [mid $output y]
    rect li1 [expr {$pad_x - $half}] [expr {$cut_bottom - 0.08}] [expr {$pad_x + $half}] [expr {$bar_y + $half}]
    cut mcon $size $pad_x $bar_y
    lassign $output ox1 oy1 . oy2
    rect met1 $ox1 $oy1 [expr {$pad_x + $half + 0.03}] $oy2

    to_rail [dict get $keeper right] VDD
    return [dict get $keeper left]
}

# X from a contact column of the chain: a riser 0.17 right of the pad beside
# it into the keeper's drain, the crossing from the head carried on to the
# riser, and the keeper's drain down into the crossing
proc draw::dynamic_node {head column pad drain} {
    set riser [expr {[lindex $pad 2] + 0.17}]
    riser $column $riser [lindex $drain 3]
    lassign [dict get $head crossing] x1 y1 . y2
    rect li1 $x1 $y1 [expr {$riser + 0.17}] $y2
    lassign $drain dx1 . dx2 dy2
    rect li1 $dx1 $y1 $dx2 $dy2
}

# WIRING

# mcon onto a rail at x. Mirrored rows put two of these face to face across
# the shared rail, so each stays 0.095 um clear of the edge for the 0.19 um mcon
# spacing, and the met1 rail is widened locally to enclose it.
proc draw::rail_contact {x rail} {
    set height $::template::height
    set offset $::template::rail_contact
    set reach [expr {$offset + 0.085 + 0.03}]
    if {$rail eq "VSS"} {
        set y $offset
        rect met1 [expr {$x - 0.145}] 0 [expr {$x + 0.145}] $reach
    } else {
        set y [expr {$height - $offset}]
        rect met1 [expr {$x - 0.145}] [expr {$height - $reach}] [expr {$x + 0.145}] $height
    }
    cut mcon $::template::mcon_size $x $y
    return $y
}

# li1 from a contact straight down into the VSS rail, or up into the VDD rail
proc draw::to_rail {contact rail} {
    lassign $contact x1 y1 x2 y2
    set y [rail_contact [expr {($x1 + $x2) / 2.0}] $rail]
    if {$rail eq "VSS"} {
        rect li1 $x1 [expr {$y - 0.085}] $x2 $y2
    } else {
        rect li1 $x1 $y1 $x2 [expr {$y + 0.085}]
    }
}

# li1 0.17 wide with its left edge at x, from a contact column up to y2, and
# joined to the column over the column's height
proc draw::riser {column x y2} {
    lassign $column x1 y1 x2 top
    rect li1 [expr {min($x1, $x)}] $y1 [expr {max($x2, $x + 0.17)}] $top
    rect li1 $x $y1 [expr {$x + 0.17}] $y2
}

# The foot node's columns take mcons onto the met1 bar of the nfet row.
proc draw::foot_bar {columns} {
    set y 0.56                      ;# bar from 0.445 to 0.675, 0.15 over the widened VSS rail
    set half [expr {$::template::mcon_size / 2.0}]
    set centres {}
    foreach column $columns {
        set x [mid $column x]
        cut mcon $::template::mcon_size $x $y
        lappend centres $x
    }
    rect met1 [expr {[lindex $centres 0] - $half - 0.06}] [expr {$y - $half - 0.03}] \
        [expr {[lindex $centres end] + $half + 0.06}] [expr {$y + $half + 0.03}]
}

# DOMINO STAGE

# The head of a domino slice over MNI and MNF, the first two gates of its
# nfet chain: their pads, MPI and MPP in one diffusion on the same poly above
# them, both supplies, Y from MNI's drain up the left edge to MPI's drain and
# on to its pin, X from MNI's pad across to MPP's drain under the CLK line,
# and the clock tap. Returns the X crossing and Y's met1 for the slice to
# carry on to its pull-downs and keeper.
proc draw::domino_head {nfets index} {
    set mni [dict get $nfets MNI]
    set mnf [dict get $nfets MNF]
    lassign [dict get $nfets columns] output ground

    # PFETS
    set pfets [chain pfet_01v8 [list \
        [list MPI [dict get $mni centre] $::template::inverter_w] \
        [list MPP [dict get $mnf centre] $::template::wmin]]]
    lassign [dict get $pfets columns] drain supply precharge

    # GATES
    set inverter_pad [chain_pad $mni]
    set foot_pad [chain_pad $mnf]
    foreach pad [list $inverter_pad $foot_pad] pfet {MPI MPP} {
        lassign [dict get $pfets $pfet gate] gx1 gy1 gx2
        rect poly $gx1 [expr {[lindex $pad 3] - 0.01}] $gx2 [expr {$gy1 + 0.01}]
    }

    # SUPPLIES
    to_rail $ground VSS
    to_rail $supply VDD

    # DYNAMIC NODE
    set cross_bottom $::template::crossing_y
    set cross_top [expr {$cross_bottom + 0.17}]
    lassign $inverter_pad px1 . px2 py2
    lassign $precharge dx1 dy1 dx2
    rect li1 $px1 $py2 $px2 $cross_top
    rect li1 $px1 $cross_bottom $dx2 $cross_top
    rect li1 $dx1 $cross_bottom $dx2 $dy1

    # OUTPUT
    # MPI's drain contacts start high enough for their li1 to keep 0.17 from
    # the crossing, and Y climbs to them beside the left edge.
    lassign $drain . . . top
    set drain [trim_column $drain [expr {$cross_top + 0.17 + 0.08}] [expr {$top - 0.08}]]
    lassign $output ox1 oy1
    rect li1 [expr {$ox1 - 0.17}] $oy1 $ox1 $top
    set bar [output_pin $drain $index]

    # CLOCK
    # The tap's mcon stands 0.07 left of MNF's gate, so that its met1 keeps
    # 0.195 from the turned landing of an input on track 4.
    clock_tap $foot_pad [expr {[dict get $mnf centre] - 0.07}]

    return [dict create crossing [list $px1 $cross_bottom $dx2 $cross_top] output $bar]
}

# Y from the li1 of MPI's drain: an mcon at output_y, met1 across to a via1 on
# the output track, and met2 down the track to the pin's pad. Returns the met1,
# which the keeper carries on to its pad.
proc draw::output_pin {drain index} {
    set size $::template::mcon_size
    set half [expr {$size / 2.0}]
    set y $::template::output_y
    set x [::template::met2_track $::template::output_track]
    set drain_x [mid $drain x]
    set reach [expr {$::template::via1_cut / 2.0 + 0.085}]
    cut mcon $size $drain_x $y
    cut via1 $::template::via1_size $x $y
    set bar [list [expr {$drain_x - $half - 0.03}] [expr {$y - $half - 0.06}] \
        [expr {$x + $reach}] [expr {$y + $half + 0.06}]]
    rect met1 {*}$bar
    lassign [pin_pad Y $::template::output_track $index output] x1 y1 x2
    rect met2 $x1 $y1 $x2 [expr {$y + $reach}]
    return $bar
}

# mcon at x on the top of the foot's gate pad, whose li1 is widened to it,
# and met1 from it up into the CLK line
proc draw::clock_tap {pad x} {
    lassign $pad x1 y1 x2 y2
    set half [expr {$::template::mcon_size / 2.0}]
    set y [expr {$y2 - $half}]
    rect li1 [expr {min($x1, $x - $half)}] $y1 $x2 $y2
    cut mcon $::template::mcon_size $x $y
    rect met1 [expr {$x - $half - 0.03}] [expr {$y - $half - 0.06}] [expr {$x + $half + 0.03}] $::template::clk_y
}

# FINISH

# Flattens the placed generator cells into NAME, so that every view is one
# cell. A generator draws its own n-well around each pfet, which reaches below
# the frame's well where a pfet sits low, so n-well under the frame's is erased.
proc draw::finish {scratch name} {
    magic::load $scratch
    magic::select top cell
    magic::flatten $name
    magic::load $name
    set bbox [magic::property FIXED_BBOX]
    if {$bbox eq ""} {
        magic::load $scratch
        set bbox [magic::property FIXED_BBOX]
        magic::load $name
        magic::property FIXED_BBOX $bbox
    }
    magic::cellname delete $scratch
    lassign $bbox x1 y1 x2 y2
    magic::box values $x1 $y1 $x2 [units $::template::well_bottom]
    magic::erase nwell
}
