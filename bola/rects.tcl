namespace eval bola::rects {

    # INPUT

    proc fail {message} {
        return -code error -errorcode {BOLA INPUT} "rects: $message"
    }

    # Returns the value as a canonical integer, or "" when it is not a decimal
    # integer. Leading zeros are stripped first because expr in Tcl 8.6 reads
    # 010 as octal.
    proc decimal {value} {
        if {![regexp {^([-+]?)0*([0-9]+)$} $value -> sign digits]} {
            return ""
        }
        if {$sign eq "-"} {
            return [expr {-$digits}]
        }
        return [expr {$digits + 0}]
    }

    # A set whose every value is already a plain decimal integer is taken as
    # it is. Anything else (a leading zero, a sign, a word) goes through the
    # slow path, which canonicalizes each value or fails.
    variable odd {(?:^|[\s\{])[-+]?0[0-9]|\+|[^-0-9\s\{\}]}

    proc check {set} {
        variable odd
        if {[catch {llength $set}]} {
            fail "bad rectangle set"
        }
        set plain 1
        foreach rect $set {
            if {[catch {llength $rect} count] || $count != 4} {
                fail "bad rectangle {$rect}"
            }
            lassign $rect xlo ylo xhi yhi
            if {![string is entier -strict $xlo] || ![string is entier -strict $ylo]
                    || ![string is entier -strict $xhi] || ![string is entier -strict $yhi]} {
                set plain 0
                break
            }
            if {$xlo >= $xhi || $ylo >= $yhi} {
                fail "bad rectangle {$rect}"
            }
        }
        if {$plain && ![regexp $odd $set]} {
            return $set
        }

        set rects {}
        foreach rect $set {
            if {[catch {llength $rect} count] || $count != 4} {
                fail "bad rectangle {$rect}"
            }
            set values {}
            foreach value $rect {
                set number [decimal $value]
                if {$number eq ""} {
                    fail "bad rectangle {$rect}"
                }
                lappend values $number
            }
            lassign $values xlo ylo xhi yhi
            if {$xlo >= $xhi || $ylo >= $yhi} {
                fail "bad rectangle {$rect}"
            }
            lappend rects $values
        }
        return $rects
    }

    proc point {x y} {
        set px [decimal $x]
        set py [decimal $y]
        if {$px eq "" || $py eq ""} {
            fail "bad point {$x $y}"
        }
        return [list $px $py]
    }

    # ORDER
    # lsort -integer stops at 64 bits, so wider values fall back to a compare
    # through expr.

    proc compare {a b} {
        expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}
    }

    # Sorts a list of lists on the given indices, the first one most significant
    proc sorted {list args} {
        foreach index [lreverse $args] {
            if {[catch {lsort -integer -index $index $list} result]} {
                set result [lsort -index $index -command ::bola::rects::compare $list]
            }
            set list $result
        }
        return $list
    }

    proc unique {values} {
        if {[catch {lsort -integer -unique $values} result]} {
            set result [lsort -unique -command ::bola::rects::compare $values]
        }
        return $result
    }

    # INTERVALS
    # Every list of intervals below is sorted, and its members neither overlap
    # nor touch.

    proc merge {intervals} {
        set result {}
        set started 0
        if {[catch {lsort -integer -index 0 $intervals} ordered]} {
            set ordered [sorted $intervals 0]
        }
        foreach interval $ordered {
            lassign $interval xlo xhi
            if {$started && $xlo <= $hi} {
                if {$xhi > $hi} {
                    set hi $xhi
                }
                continue
            }
            if {$started} {
                lappend result [list $lo $hi]
            }
            set lo $xlo
            set hi $xhi
            set started 1
        }
        if {$started} {
            lappend result [list $lo $hi]
        }
        return $result
    }

    proc union {a b} {
        if {![llength $b]} {
            return $a
        }
        return [merge [concat $a $b]]
    }

    proc minus {a b} {
        set result {}
        set count [llength $b]
        set j 0
        foreach interval $a {
            lassign $interval lo hi
            while {$j < $count && [lindex $b $j 1] <= $lo} {
                incr j
            }
            for {set k $j} {$k < $count && $lo < $hi} {incr k} {
                lassign [lindex $b $k] blo bhi
                if {$blo >= $hi} {
                    break
                }
                if {$blo > $lo} {
                    lappend result [list $lo $blo]
                }
                if {$bhi > $lo} {
                    set lo $bhi
                }
            }
            if {$lo < $hi} {
                lappend result [list $lo $hi]
            }
        }
        return $result
    }

    proc both {a b} {
        set result {}
        set i 0
        set j 0
        while {$i < [llength $a] && $j < [llength $b]} {
            lassign [lindex $a $i] alo ahi
            lassign [lindex $b $j] blo bhi
            set lo [expr {$alo > $blo ? $alo : $blo}]
            set hi [expr {$ahi < $bhi ? $ahi : $bhi}]
            if {$lo < $hi} {
                lappend result [list $lo $hi]
            }
            if {$ahi <= $bhi} {
                incr i
            }
            if {$bhi <= $ahi} {
                incr j
            }
        }
        return $result
    }

    # SWEEP
    # Both sets are cut at every y edge. In each slab the operation combines
    # the merged x intervals of A and of B, and a result interval that equals
    # one of the slab below grows that rect instead of starting a new one.

    proc sweep {a b operation} {
        set edges {}
        set opening {}
        set closing {}
        set id 0
        foreach side {a b} {
            foreach rect [set $side] {
                lassign $rect xlo ylo xhi yhi
                lappend edges $ylo $yhi
                dict lappend opening $ylo [list $side $id [list $xlo $xhi]]
                dict lappend closing $yhi [list $side $id]
                incr id
            }
        }

        set live(a) {}
        set live(b) {}
        set merged(a) {}
        set merged(b) {}
        set growing {}
        set result {}
        foreach y [unique $edges] {
            set changed {}
            if {[dict exists $closing $y]} {
                foreach item [dict get $closing $y] {
                    lassign $item side id
                    dict unset live($side) $id
                    lappend changed $side
                }
            }
            if {[dict exists $opening $y]} {
                foreach item [dict get $opening $y] {
                    lassign $item side id interval
                    dict set live($side) $id $interval
                    lappend changed $side
                }
            }
            foreach side [lsort -unique $changed] {
                set merged($side) [merge [dict values $live($side)]]
            }

            set next {}
            foreach interval [$operation $merged(a) $merged(b)] {
                if {[dict exists $growing $interval]} {
                    dict set next $interval [dict get $growing $interval]
                    dict unset growing $interval
                } else {
                    dict set next $interval $y
                }
            }
            dict for {interval bottom} $growing {
                lassign $interval xlo xhi
                lappend result [list $xlo $bottom $xhi $y]
            }
            set growing $next
        }
        return [sorted $result 1 0]
    }

    # SETS

    proc normalize {set} {
        set set [check $set]
        if {[llength $set] == 1} {
            return $set
        }
        sweep $set {} union
    }

    proc area {set} {
        set total 0
        foreach rect [normalize $set] {
            lassign $rect xlo ylo xhi yhi
            set total [expr {$total + ($xhi - $xlo) * ($yhi - $ylo)}]
        }
        return $total
    }

    # A single rect that one rect of B holds leaves nothing, and the sweep is
    # spared.
    proc subtract {a b} {
        set a [check $a]
        set b [check $b]
        if {[llength $a] == 1} {
            lassign [lindex $a 0] x1 y1 x2 y2
            foreach rect $b {
                lassign $rect left bottom right top
                if {$left <= $x1 && $bottom <= $y1 && $x2 <= $right && $y2 <= $top} {
                    return {}
                }
            }
        }
        sweep $a $b minus
    }

    # RECT less every rect of SET, as rects that do not overlap but are not
    # normalized. Each rect of SET cuts every piece left that it overlaps
    # into at most four, so a set that covers the rect leaves nothing and the
    # sweep is spared. Both are taken to be whole numbers already.
    proc cut {rect set} {
        set pieces [list $rect]
        foreach other $set {
            lassign $other a b c d
            set next {}
            foreach piece $pieces {
                lassign $piece x1 y1 x2 y2
                if {$a >= $x2 || $c <= $x1 || $b >= $y2 || $d <= $y1} {
                    lappend next $piece
                    continue
                }
                if {$b > $y1} {
                    lappend next [list $x1 $y1 $x2 $b]
                }
                if {$d < $y2} {
                    lappend next [list $x1 $d $x2 $y2]
                }
                set low [expr {max($b, $y1)}]
                set high [expr {min($d, $y2)}]
                if {$a > $x1} {
                    lappend next [list $x1 $low $a $high]
                }
                if {$c < $x2} {
                    lappend next [list $c $low $x2 $high]
                }
            }
            set pieces $next
            if {[llength $pieces] == 0} {
                break
            }
        }
        return $pieces
    }

    proc intersect {a b} {
        sweep [check $a] [check $b] both
    }

    proc covers {a b} {
        expr {[llength [subtract $b $a]] == 0}
    }

    proc bbox {set} {
        set rects [check $set]
        if {![llength $rects]} {
            return {}
        }
        lassign [lindex $rects 0] xlo ylo xhi yhi
        foreach rect $rects {
            lassign $rect left bottom right top
            if {$left < $xlo} {set xlo $left}
            if {$bottom < $ylo} {set ylo $bottom}
            if {$right > $xhi} {set xhi $right}
            if {$top > $yhi} {set yhi $top}
        }
        return [list $xlo $ylo $xhi $yhi]
    }

    proc point_of {set} {
        set rects [normalize $set]
        if {![llength $rects]} {
            return {}
        }
        lrange [lindex $rects 0] 0 1
    }

    # PIECES
    # Only rects stacked on a shared horizontal edge are joined. Two normalized
    # rects never share a vertical edge of positive length, because they would
    # have been merged in the slab they have in common.

    proc root {parentsName i} {
        upvar 1 $parentsName parents
        while {[set parent [lindex $parents $i]] != $i} {
            set grand [lindex $parents $parent]
            lset parents $i $grand
            set i $grand
        }
        return $i
    }

    proc pieces {set} {
        pieces_of [normalize $set]
    }

    # The pieces of a set that is already normalized
    proc pieces_of {rects} {
        set parents {}
        set tops {}
        set bottoms {}
        set i 0
        foreach rect $rects {
            lassign $rect xlo ylo xhi yhi
            lappend parents $i
            dict lappend tops $yhi [list $xlo $xhi $i]
            dict lappend bottoms $ylo [list $xlo $xhi $i]
            incr i
        }

        dict for {y below} $tops {
            if {![dict exists $bottoms $y]} {
                continue
            }
            set below [sorted $below 0]
            set above [sorted [dict get $bottoms $y] 0]
            set i 0
            set j 0
            while {$i < [llength $below] && $j < [llength $above]} {
                lassign [lindex $below $i] blo bhi lower
                lassign [lindex $above $j] alo ahi upper
                if {($alo > $blo ? $alo : $blo) < ($ahi < $bhi ? $ahi : $bhi)} {
                    lset parents [root parents $lower] [root parents $upper]
                }
                if {$bhi <= $ahi} {
                    incr i
                }
                if {$ahi <= $bhi} {
                    incr j
                }
            }
        }

        # Rects come lowest-leftmost first, so each group starts with its own
        # lowest-leftmost rect and the groups appear in that order.
        set groups {}
        set i 0
        foreach rect $rects {
            dict lappend groups [root parents $i] $rect
            incr i
        }
        dict values $groups
    }

    # POINTS AND RUNS

    proc contains {set x y} {
        set rects [check $set]
        lassign [point $x $y] x y
        contains_of $rects $x $y
    }

    # The same for a set whose rects and point are already whole numbers
    proc contains_of {rects x y} {
        foreach rect $rects {
            lassign $rect xlo ylo xhi yhi
            if {$xlo <= $x && $x <= $xhi && $ylo <= $y && $y <= $yhi} {
                return 1
            }
        }
        return 0
    }

    proc run {set x y axis} {
        set rects [check $set]
        lassign [point $x $y] x y
        run_of $rects $x $y $axis
    }

    # The run of a set whose rects and point are already whole numbers, as
    # the connectivity pass and the LEF reader give them
    proc run_of {rects x y axis} {
        switch -- $axis {
            x {
                lassign {0 2 1 3} along_lo along_hi across_lo across_hi
                set position $x
                set line $y
            }
            y {
                lassign {1 3 0 2} along_lo along_hi across_lo across_hi
                set position $y
                set line $x
            }
            default {
                fail "bad axis {$axis}"
            }
        }

        set intervals {}
        foreach rect $rects {
            if {[lindex $rect $across_lo] <= $line && $line <= [lindex $rect $across_hi]} {
                lappend intervals [list [lindex $rect $along_lo] [lindex $rect $along_hi]]
            }
        }
        foreach interval [merge $intervals] {
            lassign $interval lo hi
            if {$lo <= $position && $position <= $hi} {
                return $interval
            }
        }
        return {}
    }

    # REPORTS

    proc scaled {value places} {
        set number [decimal $value]
        if {$number eq ""} {
            fail "bad number {$value}"
        }
        set sign [expr {$number < 0 ? "-" : ""}]
        set digits [format %0*s [expr {$places + 1}] [string trimleft $number -]]
        set whole [string range $digits 0 end-$places]
        set fraction [string trimright [string range $digits end-[expr {$places - 1}] end] 0]
        if {$fraction eq ""} {
            return $sign$whole
        }
        return $sign$whole.$fraction
    }

    proc to_microns {value} {
        scaled $value 4
    }

    proc area_to_microns {value} {
        scaled $value 8
    }
}

# POLYGONS

# Cuts a rectilinear polygon into slabs between the y values of its vertical
# edges and pairs the edges that span each slab by the even-odd rule. Slabs
# with the same spans are joined. A polygon that crosses itself gives an area
# other than its shoelace area and is returned as not judged. Returns
# {rects problem}.
proc bola::rects::polygon {points} {
    if {[lrange $points 0 1] eq [lrange $points end-1 end]} {
        set points [lrange $points 0 end-2]
    }
    if {[llength $points] < 6} {
        return {{} {}}
    }

    # Rectangles
    if {[llength $points] == 8} {
        lassign $points x0 y0 x1 y1 x2 y2 x3 y3
        if {($x0 == $x1 && $y1 == $y2 && $x2 == $x3 && $y3 == $y0)
                || ($y0 == $y1 && $x1 == $x2 && $y2 == $y3 && $x3 == $x0)} {
            if {$x0 == $x2 || $y0 == $y2} {
                return {{} {}}
            }
            return [list [list [list [expr {$x0 < $x2 ? $x0 : $x2}] [expr {$y0 < $y2 ? $y0 : $y2}] \
                [expr {$x0 < $x2 ? $x2 : $x0}] [expr {$y0 < $y2 ? $y2 : $y0}]]] {}]
        }
    }

    set starts {}
    set stops {}
    set twice 0
    set id 0
    lassign [lrange $points end-1 end] px py
    foreach {x y} $points {
        if {$x == $px} {
            if {$y != $py} {
                dict lappend starts [expr {$y < $py ? $y : $py}] $id $x
                dict lappend stops [expr {$y < $py ? $py : $y}] $id
                incr id
            }
        } elseif {$y != $py} {
            return {{} {polygon with a slanted edge}}
        }
        incr twice [expr {$px * $y - $x * $py}]
        set px $x
        set py $y
    }

    set active {}
    set open {}
    set rects {}
    set area 0
    foreach y [lsort -integer -unique [concat [dict keys $starts] [dict keys $stops]]] {
        if {[dict exists $stops $y]} {
            foreach edge [dict get $stops $y] {
                dict unset active $edge
            }
        }
        if {[dict exists $starts $y]} {
            dict for {edge x} [dict get $starts $y] {
                dict set active $edge $x
            }
        }

        set spans {}
        foreach {left right} [lsort -integer [dict values $active]] {
            if {$left == $right} {
                continue
            }
            if {[llength $spans] && [lindex $spans end 1] == $left} {
                lset spans end 1 $right
            } else {
                lappend spans [list $left $right]
            }
        }

        set next {}
        foreach span $spans {
            if {[dict exists $open $span]} {
                dict set next $span [dict get $open $span]
            } else {
                dict set next $span $y
            }
        }
        dict for {span bottom} $open {
            if {![dict exists $next $span]} {
                lassign $span left right
                lappend rects [list $left $bottom $right $y]
                incr area [expr {($right - $left) * ($y - $bottom)}]
            }
        }
        set open $next
    }

    if {2 * $area != abs($twice)} {
        return {{} {self-overlapping polygon}}
    }
    return [list $rects {}]
}

# PATHS

# Rects of a LEF PATH of WIDTH through POINTS. Every segment reaches half the
# width past both of its ends, so the ends are square and the corners filled.
# Returns {rects problem}.
proc bola::rects::path {points width} {
    if {$width <= 0 || $width % 2} {
        return [list {} "path of width [to_microns $width] um, which has no half on the 0.1 nm grid"]
    }
    set half [expr {$width / 2}]
    if {[llength $points] == 2} {
        lassign $points x y
        return [list [list [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]] {}]
    }
    set rects {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {
            return {{} {path with a slanted segment}}
        }
        lappend rects [list [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
    }
    return [list $rects {}]
}
