namespace eval bola::connect {
    variable bin 10000              ;# bin edge, 1 um in 0.1 nm
    variable parent {}              ;# union-find over every rect of every layer
    variable first {}               ;# layer -> index of its first rect
    variable rects                  ;# layer -> rects
    variable roots                  ;# layer -> piece of every rect
    variable bins                   ;# "layer,bx,by" -> rects that reach the bin, each with its index
    variable members                ;# "layer,piece" -> the piece's rects on the layer, and "layer" once they are filled
    variable where                  ;# layer -> for each rect given, the merged rect that holds it
    variable few 256                ;# a net with at most this many rects on a layer is read whole
    array set rects {}
    array set roots {}
    array set bins {}
    array set members {}
    array set where {}
}

# UNION-FIND

proc bola::connect::find {i} {
    variable parent
    while {[set up [lindex $parent $i]] != $i} {
        set above [lindex $parent $up]
        lset parent $i $above
        set i $above
    }
    return $i
}

proc bola::connect::unite {i j} {
    variable parent
    set i [find $i]
    set j [find $j]
    if {$i < $j} {
        lset parent $j $i
    } elseif {$j < $i} {
        lset parent $i $j
    }
}

# BINS

# Indices (global) of the rects of LAYER that reach the closed region.
proc bola::connect::near {layer region} {
    variable bins
    variable bin
    lassign $region x1 y1 x2 y2
    set bx1 [expr {$x1 / $bin}]
    set bx2 [expr {$x2 / $bin}]
    set by1 [expr {$y1 / $bin}]
    set by2 [expr {$y2 / $bin}]
    set found {}
    for {set by $by1} {$by <= $by2} {incr by} {
        for {set bx $bx1} {$bx <= $bx2} {incr bx} {
            if {![info exists bins($layer,$bx,$by)]} continue
            foreach box $bins($layer,$bx,$by) {
                lassign $box a b c d index
                if {$a <= $x2 && $x1 <= $c && $b <= $y2 && $y1 <= $d} {
                    lappend found $index
                }
            }
        }
    }
    if {$bx1 == $bx2 && $by1 == $by2} {
        return $found
    }
    return [lsort -integer -unique $found]
}

# MERGING

# Rects of one band (the same bottom and top) that overlap or touch are one
# rect, and so are rects of one column (the same left and right) after that.
# The union and the connectivity are the same, and a layout drawn in Magic's
# horizontal strips, with a contact cutting most strips of li1, comes out
# with a quarter of its rects. Returns {rects where}: the merged rects, and
# for each rect given the index of the merged rect that holds it.
proc bola::connect::merged {list} {
    set where {}
    set keyed {}
    set index 0
    foreach rect $list {
        lappend where $index
        lappend keyed [lappend rect $index]
        incr index
    }

    # First bands, joined along x, then columns, joined along y. Each group
    # is sorted by the two sides it shares and then along the other axis,
    # so that its rects follow one another.
    foreach {along_lo along_hi side_lo side_hi} {0 2 1 3 1 3 0 2} {
        set sorted [lsort -integer -index $side_lo [lsort -integer -index $side_hi \
            [lsort -integer -index $along_lo $keyed]]]
        set result {}
        set moved [lrepeat [llength $keyed] 0]
        set count -1
        set low ""
        set high ""
        foreach item $sorted {
            set a [lindex $item $along_lo]
            set b [lindex $item $along_hi]
            set c [lindex $item $side_lo]
            set d [lindex $item $side_hi]
            if {$c == $low && $d == $high && $a <= $end} {
                if {$b > $end} {
                    set end $b
                    lset result $count $along_hi $end
                }
            } else {
                incr count
                set end $b
                set low $c
                set high $d
                lappend result [lreplace $item 4 4 $count]
            }
            lset moved [lindex $item 4] $count
        }
        set where [lmap i $where {lindex $moved $i}]
        set keyed $result
    }
    return [list [lmap item $keyed {lrange $item 0 3}] $where]
}

# PASS

# Joins the rects of every layer into connected pieces. Rects of one layer
# join when they overlap or share an edge of positive length, and a cut joins
# every rect of its two layers that it overlaps with positive area. LAYERS is
# a dict layer -> rects, CUTS a list of {lower upper rects ?lower_at upper_at?}.
# A cut whose rects are also material of both its layers, as a contact of a
# .mag is, gives where they start in each layer's list: each of its rects
# then joins its own copy on the other layer, which every rect that overlaps
# it on either layer already touches. The pieces stay in the namespace until
# the next pass: rects() holds each layer's merged rects, roots() the piece
# of each, and where() the merged rect of each rect given.
proc bola::connect::pass {layers cuts} {
    variable parent {}
    variable first {}
    variable rects
    variable roots
    variable bins
    variable bin
    variable members
    variable where
    array unset rects
    array unset roots
    array unset bins
    array unset members
    array unset where

    set count 0
    dict for {layer list} $layers {
        dict set first $layer $count
        lassign [merged $list] list where($layer)
        set rects($layer) $list
        foreach rect $list {
            lappend parent $count
            lassign $rect x1 y1 x2 y2
            lappend rect $count
            set bx1 [expr {$x1 / $bin}]
            set bx2 [expr {$x2 / $bin}]
            set by1 [expr {$y1 / $bin}]
            set by2 [expr {$y2 / $bin}]
            if {$bx1 == $bx2 && $by1 == $by2} {
                lappend bins($layer,$bx1,$by1) $rect
            } else {
                for {set by $by1} {$by <= $by2} {incr by} {
                    for {set bx $bx1} {$bx <= $bx2} {incr bx} {
                        lappend bins($layer,$bx,$by) $rect
                    }
                }
            }
            incr count
        }

        # Every pair that shares a bin is tried in each bin it shares. In a
        # bin the rects go by left edge, so the search for a rect's
        # neighbours stops at the first one that starts right of it.
        foreach key [array names bins "$layer,*"] {
            set boxes $bins($key)
            if {[llength $boxes] < 2} continue
            set boxes [lsort -integer -index 0 $boxes]
            set i 0
            foreach abox [lrange $boxes 0 end-1] {
                lassign $abox ax1 ay1 ax2 ay2 a
                foreach bbox [lrange $boxes [incr i] end] {
                    lassign $bbox bx1 by1 bx2 by2 b
                    if {$bx1 > $ax2} break
                    if {$ay1 > $by2 || $by1 > $ay2} continue
                    if {($ax2 == $bx1 || $ax1 == $bx2) && ($ay1 == $by2 || $by1 == $ay2)} continue

                    # Union of the two pieces, written out because a proc
                    # call for every touching pair costs more than the test.
                    set ra $a
                    while {[set up [lindex $parent $ra]] != $ra} {
                        set ra $up
                    }
                    set rb $b
                    while {[set up [lindex $parent $rb]] != $rb} {
                        set rb $up
                    }
                    if {$ra == $rb} {
                        if {$ra != $a} {
                            lset parent $a $ra
                        }
                        if {$rb != $b} {
                            lset parent $b $rb
                        }
                        continue
                    }
                    set root [expr {min($ra, $rb)}]
                    lset parent $ra $root
                    lset parent $rb $root
                    lset parent $a $root
                    lset parent $b $root
                }
            }
        }
    }

    foreach cut $cuts {
        lassign $cut lower upper list lower_at upper_at
        if {$lower_at ne "" && [info exists rects($lower)] && [info exists rects($upper)]} {
            set a [dict get $first $lower]
            set b [dict get $first $upper]
            foreach i [lrange $where($lower) $lower_at [expr {$lower_at + [llength $list] - 1}]] \
                    j [lrange $where($upper) $upper_at [expr {$upper_at + [llength $list] - 1}]] {
                unite [expr {$a + $i}] [expr {$b + $j}]
            }
            continue
        }
        foreach rect $list {
            lassign $rect x1 y1 x2 y2
            set joined {}
            foreach layer [list $lower $upper] {
                if {![info exists rects($layer)]} continue
                set base [dict get $first $layer]
                foreach index [near $layer $rect] {
                    lassign [lindex $rects($layer) [expr {$index - $base}]] a b c d
                    if {$a < $x2 && $x1 < $c && $b < $y2 && $y1 < $d} {
                        lappend joined $index
                    }
                }
            }
            foreach index [lrange $joined 1 end] {
                unite [lindex $joined 0] $index
            }
        }
    }

    dict for {layer base} $first {
        set list {}
        set stop [expr {$base + [llength $rects($layer)]}]
        for {set index $base} {$index < $stop} {incr index} {
            set root $index
            while {[set up [lindex $parent $root]] != $root} {
                set root $up
            }
            lset parent $index $root
            lappend list $root
        }
        set roots($layer) $list
    }
    return $count
}

# The piece of LAYER under the point, or -1. Where pieces meet at the point,
# the lowest-numbered one is taken.
proc bola::connect::piece_at {layer x y} {
    variable roots
    variable first
    set pieces {}
    foreach index [near $layer [list $x $y $x $y]] {
        lappend pieces [lindex $roots($layer) [expr {$index - [dict get $first $layer]}]]
    }
    if {[llength $pieces] == 0} {
        return -1
    }
    return [lindex [lsort -integer $pieces] 0]
}

# The rects of LAYER in PIECE. The first call for a layer sorts every rect of
# the layer by its piece, once, so that a macro's thousands of labels cost
# one pass over the layer and not one each.
proc bola::connect::members {layer piece} {
    variable members
    variable roots
    variable rects
    if {![info exists members($layer)]} {
        set members($layer) 1
        foreach rect $rects($layer) root $roots($layer) {
            lappend members($layer,$root) $rect
        }
    }
    if {![info exists members($layer,$piece)]} {
        return {}
    }
    return $members($layer,$piece)
}

# How many rects of LAYER the PIECES (a dict piece -> anything) hold
proc bola::connect::count_of {layer pieces} {
    variable rects
    if {![info exists rects($layer)]} {
        return 0
    }
    set count 0
    foreach piece [dict keys $pieces] {
        incr count [llength [members $layer $piece]]
    }
    return $count
}

# Rects of LAYER in any of PIECES (a dict piece -> anything) that reach the
# closed region, or every such rect when REGION is empty. A net with few
# rects on the layer is read whole and the bins are spared.
proc bola::connect::rects_of {layer pieces {region {}}} {
    variable rects
    variable roots
    variable first
    variable few
    if {![info exists rects($layer)]} {
        return {}
    }
    set result {}
    if {[llength $region] == 0} {
        foreach piece [dict keys $pieces] {
            lappend result {*}[members $layer $piece]
        }
        return $result
    }
    if {[count_of $layer $pieces] <= $few} {
        lassign $region x1 y1 x2 y2
        foreach piece [dict keys $pieces] {
            foreach rect [members $layer $piece] {
                lassign $rect a b c d
                if {$a <= $x2 && $x1 <= $c && $b <= $y2 && $y1 <= $d} {
                    lappend result $rect
                }
            }
        }
        return $result
    }
    set base [dict get $first $layer]
    foreach index [near $layer $region] {
        if {[dict exists $pieces [lindex $roots($layer) [expr {$index - $base}]]]} {
            lappend result [lindex $rects($layer) [expr {$index - $base}]]
        }
    }
    return $result
}

proc bola::connect::clear {} {
    variable parent {}
    variable first {}
    variable rects
    variable roots
    variable bins
    variable members
    variable where
    array unset where
    array unset rects
    array unset roots
    array unset bins
    array unset members
}
