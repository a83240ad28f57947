# ROWS AND ARRAYS

proc slices::cell_width {cell} {
    if {$cell eq "dp_tapend"} {
        return $::template::tapend_width
    }
    return $::template::pitch
}

# Places rows of cells, upward from y = 0, each row a list {flipped cell cell ...}.
# Flipped rows are mirrored about the x axis, so that neighbours share a rail.
# Returns the instances as {cell x y flipped}.
proc slices::place_rows {rows} {
    set height $::template::height
    set placed {}
    set y 0.0
    foreach row $rows {
        set flipped [lindex $row 0]
        set x 0.0
        foreach cell [lrange $row 1 end] {
            if {![dict exists $::slices::ports $cell]} {
                error "assemble: $cell has not been built"
            }
            magic::box values [draw::units $x] [draw::units $y] [draw::units $x] [draw::units $y]
            if {$flipped} {
                magic::getcell $cell v
            } else {
                magic::getcell $cell
            }
            lassign [magic::box values] bx1 by1
            set dx [expr {[draw::units $x] - $bx1}]
            set dy [expr {[draw::units $y] - $by1}]
            if {$dx != 0 || $dy != 0} {
                magic::move by $dx $dy
            }
            magic::select clear
            lappend placed [list $cell $x $y $flipped]
            set x [expr {$x + [cell_width $cell]}]
        }
        set y [expr {$y + $height}]
    }
    return $placed
}

# A rectangle of a slice, moved to its place in the array.
proc slices::transform {rectangle x y flipped} {
    lassign $rectangle x1 y1 x2 y2
    set height $::template::height
    if {$flipped} {
        set y1f [expr {$height - $y2}]
        set y2f [expr {$height - $y1}]
        set y1 $y1f
        set y2 $y2f
    }
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

# Joins rectangles that share their x extent and touch or overlap in y.
proc slices::merge_rows {rectangles} {
    set sorted [lsort -real -index 1 $rectangles]
    set merged {}
    foreach r $sorted {
        set done 0
        for {set i 0} {$i < [llength $merged]} {incr i} {
            lassign [lindex $merged $i] mx1 my1 mx2 my2
            lassign $r x1 y1 x2 y2
            if {abs($mx1 - $x1) < 1e-6 && abs($mx2 - $x2) < 1e-6 && $y1 <= $my2 + 1e-6} {
                lset merged $i [list $mx1 $my1 $mx2 [expr {max($my2, $y2)}]]
                set done 1
                break
            }
        }
        if {!$done} {
            lappend merged $r
        }
    }
    return $merged
}

# Vertical met2 strap on met2 track k of the column at x, with a via1 on every
# rail or line of the net.
proc slices::strap {x k top lines} {
    set centre [expr {$x + [::template::met2_track $k]}]
    set half [expr {$::template::strap_width / 2.0}]
    draw::rect met2 [expr {$centre - $half}] 0 [expr {$centre + $half}] $top
    foreach line $lines {
        lassign $line . y1 . y2
        draw::cut via1 $::template::via1_size $centre [expr {($y1 + $y2) / 2.0}]
    }
}

# Builds an array from rows of cells. Signal ports are numbered bit by bit,
# unless the array holds a single bit. Every VDD and every VSS rail is strapped
# in the first column and every CLK line in the last, so that each is one net.
proc slices::assemble {name rows} {
    set scratch ${name}_scratch
    draw::new_cell $scratch
    set placed [place_rows $rows]
    set height [expr {[llength $rows] * $::template::height}]
    set width 0.0
    foreach row $rows {
        set w 0.0
        foreach cell [lrange $row 1 end] {
            set w [expr {$w + [cell_width $cell]}]
        }
        set width [expr {max($width, $w)}]
    }

    set bits 0
    foreach item $placed {
        if {[llength [signal_ports [lindex $item 0]]] > 0} {
            incr bits
        }
    }

    # A single bit keeps its slice's port order, more bits put the shared lines last.
    set signals {}
    set order {}
    set shared [dict create VDD {} VSS {} CLK {}]
    set bit 0
    foreach item $placed {
        lassign $item cell x y flipped
        set has_signal [expr {[llength [signal_ports $cell]] > 0}]
        foreach port [dict get $::slices::ports $cell] {
            lassign $port pname layer rectangle direction use
            set moved [transform $rectangle $x $y $flipped]
            if {[dict exists $shared $pname]} {
                # Whole-width lines are labelled once over the whole row.
                lassign $moved . y1 . y2
                dict lappend shared $pname [list 0.0 $y1 $width $y2]
                if {$bits == 1 && $has_signal} {
                    lappend order $pname
                }
                continue
            }
            set label [expr {$bits > 1 ? "$pname$bit" : $pname}]
            lappend signals [list $label $layer $moved $direction $use]
            lappend order $label
        }
        if {$has_signal} {
            incr bit
        }
    }
    foreach net {CLK VDD VSS} {
        if {$net ni $order} {
            lappend order $net
        }
    }
    foreach net {VDD VSS CLK} {
        dict set shared $net [merge_rows [lsort -unique [dict get $shared $net]]]
    }

    magic::select top cell
    magic::flatten $name
    magic::cellname delete $scratch
    magic::load $name
    magic::snap internal
    magic::drc off
    magic::select top cell
    magic::erase labels
    magic::select clear

    if {[llength $rows] > 1} {
        set last [lindex $rows 0 end]
        set right [expr {$width - [cell_width $last]}]
        strap 0.0 0 $height [dict get $shared VDD]
        strap 0.0 1 $height [dict get $shared VSS]
        strap $right 0 $height [dict get $shared CLK]
    }

    set kinds [dict create CLK {input clock} VDD {inout power} VSS {inout ground}]
    foreach port $signals {
        dict set kinds [lindex $port 0] [lrange $port 3 4]
        dict set shapes [lindex $port 0] [list [list [lindex $port 1] [lindex $port 2]]]
    }
    foreach net {CLK VDD VSS} {
        foreach rectangle [dict get $shared $net] {
            dict lappend shapes $net [list met1 $rectangle]
        }
    }
    set index 1
    foreach label $order {
        lassign [dict get $kinds $label] direction use
        foreach shape [dict get $shapes $label] {
            lassign $shape layer rectangle
            draw::port $label $layer {*}$rectangle $index $direction $use
        }
        incr index
    }
    draw::boundary $width $height
}

proc slices::signal_ports {cell} {
    set result {}
    foreach port [dict get $::slices::ports $cell] {
        if {[lindex $port 0] ni {VDD VSS CLK}} {
            lappend result $port
        }
    }
    return $result
}
