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

# Signal pin: li1 up through mcon, met1 and via1 to a met2 pad centred on
# met2 track k in the pin row.
proc draw::pin_stack {name k index direction} {
    set x [::template::met2_track $k]
    set y $::template::pin_y
    cut mcon $::template::mcon_size $x $y
    centred met1 {*}$::template::pad_met1 $x $y
    cut via1 $::template::via1_size $x $y
    lassign $::template::pad_met2 w h
    centred met2 $w $h $x $y
    port $name met2 [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}] $index $direction
    return [list $x $y]
}

# DEVICES

# Places one of Magic's sky130 generator cells with its origin at (x, y) and
# returns the absolute rectangles of its diffusion, contacts and gate pad.
# nfets get the gate contact on top and pfets at the bottom, so that both face
# the CLK line. A pfet placed with gate_contact 0 has no pad, and its gate is
# returned as the poly stripe, whose ends stand 0.13 um past the diffusion.
# The generator draws 0.42 um for anything narrower and only prints a
# message, so a narrower width is refused here.
proc draw::mos {kind name x y w l {gate_contact 1}} {
    switch -- $kind {
        nfet_01v8 { set offset 0.0;  set nmos 1 }
        pfet_01v8 - pfet_01v8_hvt { set offset 0.18; set nmos 0 }
        default { error "draw: unknown device $kind" }
    }
    if {$w < $::template::wmin - 1e-9} {
        error "draw: $name ($kind) width $w um is under the least width $::template::wmin um"
    }
    if {$l < $::template::lmin - 1e-9} {
        error "draw: $name ($kind) length $l um is under the least length $::template::lmin um"
    }
    if {$nmos && !$gate_contact} {
        error "draw: $name ($kind) must have its gate contact"
    }
    units $x
    units $y
    units $w
    units $l

    if {!$gate_contact} {
        set contacts {topc 0 botc 0}
    } elseif {$nmos} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    magic::box values [units $x] [units $y] [units $x] [units $y]
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l m 1 nf 1 guard 0 \
        {*}$contacts viasrc 0 viadrn 0 viagate 0

    set left [expr {$x + $offset}]
    set gate_x1 [expr {$left + 0.29}]
    set gate_x2 [expr {$gate_x1 + $l}]
    set centre [expr {($gate_x1 + $gate_x2) / 2.0}]
    set half [expr {max($l / 2.0, 0.165)}]
    if {$nmos} {
        set bottom [expr {$y + 0.13}]
        set gy1 [expr {$y + $w + 0.32}]
        set gy2 [expr {$y + $w + 0.49}]
    } elseif {$gate_contact} {
        set bottom [expr {$y + 0.5}]
        set gy1 [expr {$y + 0.095}]
        set gy2 [expr {$y + 0.265}]
    } else {
        set bottom [expr {$y + 0.31}]
        set half [expr {$l / 2.0}]
        set gy1 [expr {$bottom - 0.13}]
        set gy2 [expr {$bottom + $w + 0.13}]
    }
    set top [expr {$bottom + $w}]
    set cy1 [expr {$bottom - 0.02}]
    set cy2 [expr {$top + 0.02}]
    return [dict create \
        diff [list $left $bottom [expr {$left + 0.58 + $l}] $top] \
        left [list [expr {$left + 0.06}] $cy1 [expr {$left + 0.23}] $cy2] \
        right [list [expr {$left + 0.35 + $l}] $cy1 [expr {$left + 0.52 + $l}] $cy2] \
        gate [list [expr {$centre - $half}] $gy1 [expr {$centre + $half}] $gy2] \
        centre $centre]
}

proc draw::mid {rectangle axis} {
    lassign $rectangle x1 y1 x2 y2
    if {$axis eq "x"} {
        return [expr {($x1 + $x2) / 2.0}]
    }
    return [expr {($y1 + $y2) / 2.0}]
}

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

# li1 bar joining two source or drain contacts of neighbouring devices
proc draw::jumper {from to} {
    lassign $from x1 y1
    lassign $to . . x2
    rect li1 $x1 $y1 $x2 [expr {$y1 + 0.17}]
}

# DOMINO STAGE

# Poly from an nfet's gate pad up into the gate of the pfet above it, which
# has no pad of its own.
proc draw::shared_gate {nfet pfet} {
    lassign [dict get $nfet gate] . . . pad_top
    lassign [dict get $pfet gate] x1 y1 x2
    rect poly $x1 [expr {$pad_top - 0.01}] $x2 [expr {$y1 + 0.01}]
}

# The output inverter MNI under MPI on one gate. Their sources on one side go
# to the rails, and their drains on the other side are joined by an li1
# column 0.03 um beyond the contacts, whose left edge is returned.
proc draw::inverter {mni mpi side} {
    set rails [expr {$side eq "right" ? "left" : "right"}]
    to_rail [dict get $mni $rails] VSS
    to_rail [dict get $mpi $rails] VDD
    shared_gate $mni $mpi
    lassign [dict get $mni $side] x1 y1 x2 y2
    set column [expr {$side eq "right" ? $x2 + 0.03 : $x1 - 0.2}]
    foreach device [list $mni $mpi] {
        lassign [dict get $device $side] x1 cy1 x2 cy2
        if {$side eq "right"} {
            rect li1 $x1 $cy1 [expr {$column + 0.17}] $cy2
        } else {
            rect li1 $column $cy1 $x2 $cy2
        }
    }
    rect li1 $column $y1 [expr {$column + 0.17}] $cy2
    return $column
}

# mcon on the foot's gate pad, and met1 from it up into the CLK line
proc draw::clock_tap {foot} {
    lassign [dict get $foot gate] x1 y1 x2
    set bottom [expr {$::template::clk_y - $::template::clk_width / 2.0}]
    cut mcon $::template::mcon_size [dict get $foot centre] [mid [dict get $foot gate] y]
    rect met1 $x1 [expr {$y1 - 0.045}] $x2 $bottom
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
