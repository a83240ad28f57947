package require tcltest
namespace import tcltest::*

source [file join $::root bola rects.tcl]

namespace eval rects_grid {}

# Rects of 1 to 5 units on each side, all inside 0..20
proc rects_grid::random_set {count} {
    set set {}
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {int(rand() * 16)}]
        set y [expr {int(rand() * 16)}]
        lappend set [list $x $y [expr {$x + 1 + int(rand() * 5)}] [expr {$y + 1 + int(rand() * 5)}]]
    }
    return $set
}

# Unit squares covered by a set, each named by its lower-left corner
proc rects_grid::cells {set} {
    set covered {}
    foreach rect $set {
        lassign $rect xlo ylo xhi yhi
        for {set i $xlo} {$i < $xhi} {incr i} {
            for {set j $ylo} {$j < $yhi} {incr j} {
                dict set covered [list $i $j] 1
            }
        }
    }
    lsort [dict keys $covered]
}

# Sum of the areas of the rects taken one at a time, so an overlap counts twice
proc rects_grid::summed {set} {
    set total 0
    foreach rect $set {
        lassign $rect xlo ylo xhi yhi
        incr total [expr {($xhi - $xlo) * ($yhi - $ylo)}]
    }
    return $total
}

# Groups of unit squares joined through shared sides, lowest-leftmost first
proc rects_grid::components {cells} {
    set left {}
    foreach cell $cells {
        dict set left $cell 1
    }
    set groups {}
    foreach cell $cells {
        if {![dict exists $left $cell]} continue
        dict unset left $cell
        set group [list $cell]
        set queue [list $cell]
        while {[llength $queue]} {
            lassign [lindex $queue 0] i j
            set queue [lrange $queue 1 end]
            foreach next [list [list [expr {$i + 1}] $j] [list [expr {$i - 1}] $j] \
                              [list $i [expr {$j + 1}]] [list $i [expr {$j - 1}]]] {
                if {[dict exists $left $next]} {
                    dict unset left $next
                    lappend group $next
                    lappend queue $next
                }
            }
        }
        lappend groups [lsort $group]
    }
    return $groups
}

# Lowest row first, then leftmost square
proc rects_grid::ordered {groups} {
    set keyed {}
    foreach group $groups {
        set lowest [lindex [lsort -integer -index 1 [lsort -integer -index 0 $group]] 0]
        lappend keyed [list [lindex $lowest 1] [lindex $lowest 0] $group]
    }
    set result {}
    foreach item [lsort -integer -index 0 [lsort -integer -index 1 $keyed]] {
        lappend result [lindex $item 2]
    }
    return $result
}

set rects_ring {{0 0 30 10} {0 20 30 30} {0 10 10 20} {20 10 30 20}}
set rects_wire {{0 0 20000 1400} {8600 -700 11400 2100}}

# NORMALIZE

test rects-normalize-overlap {two overlapping squares become three slabs} -body {
    bola::rects::normalize {{0 0 10 10} {5 5 15 15}}
} -result {{0 0 10 5} {0 5 15 10} {5 10 15 15}}

test rects-normalize-side {rects touching side by side merge} -body {
    bola::rects::normalize {{10 0 20 10} {0 0 10 10}}
} -result {{0 0 20 10}}

test rects-normalize-stack {stacked rects of the same width merge} -body {
    bola::rects::normalize {{0 5 10 10} {0 0 10 5}}
} -result {{0 0 10 10}}

test rects-normalize-l {an L keeps its foot and its upright} -body {
    bola::rects::normalize {{0 10 10 30} {0 0 30 10}}
} -result {{0 0 30 10} {0 10 10 30}}

test rects-normalize-ring {a ring from four rects keeps its hole} -body {
    bola::rects::normalize $rects_ring
} -result {{0 0 30 10} {0 10 10 20} {20 10 30 20} {0 20 30 30}}

test rects-normalize-orders {the same rects in two orders give one result} -body {
    set set {{3 7 9 12} {0 0 5 8} {4 2 11 6} {20 1 22 3}}
    expr {[bola::rects::normalize $set] eq [bola::rects::normalize [lreverse $set]]}
} -result 1

test rects-normalize-empty {an empty set stays empty} -body {
    bola::rects::normalize {}
} -result {}

# AREA

test rects-area-overlap {the overlap of two squares counts once} -body {
    bola::rects::area {{0 0 10 10} {5 5 15 15}}
} -result 175

test rects-area-l {area of an L} -body {
    bola::rects::area {{0 0 30 10} {0 10 10 30}}
} -result 500

test rects-area-ring {area of a ring leaves out the hole} -body {
    bola::rects::area $rects_ring
} -result 800

test rects-area-inside {a rect inside another adds nothing} -body {
    bola::rects::area {{0 0 100 100} {20 20 40 40}}
} -result 10000

test rects-area-wide {areas past 64 bits stay exact} -body {
    bola::rects::area {{0 0 10000000000 10000000000} {-1 0 0 1}}
} -result 100000000000000000001

test rects-area-leading-zeros {coordinates with leading zeros are read as decimal} -body {
    bola::rects::area {{010 0 020 010}}
} -result 100

# SUBTRACT

test rects-subtract-two {a bar across the middle leaves two pieces} -body {
    bola::rects::subtract {{0 0 30 10}} {{10 -5 20 15}}
} -result {{0 0 10 10} {20 0 30 10}}

test rects-subtract-nothing {two halves that cover the square leave nothing} -body {
    bola::rects::subtract {{0 0 10 10}} {{5 -5 15 15} {-5 -5 5 15}}
} -result {}

test rects-subtract-hole {a square less its centre is the ring} -body {
    bola::rects::subtract {{0 0 30 30}} {{10 10 20 20}}
} -result {{0 0 30 10} {0 10 10 20} {20 10 30 20} {0 20 30 30}}

test rects-subtract-empty {taking away an empty set changes nothing} -body {
    bola::rects::subtract {{0 0 5 5} {5 0 10 5}} {}
} -result {{0 0 10 5}}

# INTERSECT

test rects-intersect-disjoint {disjoint sets have no intersection} -body {
    bola::rects::intersect {{0 0 10 10} {0 20 10 30}} {{20 0 30 30}}
} -result {}

test rects-intersect-edge {sets that only share an edge have no intersection} -body {
    bola::rects::intersect {{0 0 10 10}} {{10 0 20 10}}
} -result {}

test rects-intersect-overlap {intersection of two overlapping squares} -body {
    bola::rects::intersect {{0 0 10 10}} {{5 5 15 15}}
} -result {{5 5 10 10}}

test rects-intersect-ring {a ring and a square over its hole meet in a frame} -body {
    bola::rects::intersect $rects_ring {{5 5 25 25}}
} -result {{5 5 25 10} {5 10 10 20} {20 10 25 20} {5 20 25 25}}

test rects-intersect-hole {the hole of a ring is not in the ring} -body {
    bola::rects::intersect $rects_ring {{12 12 18 18}}
} -result {}

# COVERS

test rects-covers-miss {a cover short by one unit square does not cover} -body {
    set cover {{0 0 20 19} {0 19 19 20}}
    list [bola::rects::covers $cover {{0 0 20 20}}] \
        [bola::rects::area [bola::rects::subtract {{0 0 20 20}} $cover]]
} -result {0 1}

test rects-covers-several {four quadrants cover the square exactly} -body {
    bola::rects::covers {{10 10 20 20} {0 0 10 10} {10 0 20 10} {0 10 10 20}} {{0 0 20 20}}
} -result 1

test rects-covers-hole {a ring does not cover its own hole} -body {
    bola::rects::covers $rects_ring {{12 12 18 18}}
} -result 0

test rects-covers-empty {every set covers the empty set} -body {
    list [bola::rects::covers {} {}] [bola::rects::covers {{0 0 1 1}} {}] [bola::rects::covers {} {{0 0 1 1}}]
} -result {1 1 0}

# PIECES

test rects-pieces-side {rects sharing part of a side are one piece} -body {
    bola::rects::pieces {{0 0 10 10} {10 5 20 15}}
} -result {{{0 0 10 5} {0 5 20 10} {10 10 20 15}}}

test rects-pieces-stack {rects sharing part of a top edge are one piece} -body {
    bola::rects::pieces {{0 0 10 10} {5 10 15 20}}
} -result {{{0 0 10 10} {5 10 15 20}}}

test rects-pieces-corner {rects touching at a corner are two pieces} -body {
    bola::rects::pieces {{10 10 20 20} {0 0 10 10}}
} -result {{{0 0 10 10}} {{10 10 20 20}}}

test rects-pieces-gap {rects one unit apart are two pieces} -body {
    bola::rects::pieces {{0 0 10 10} {11 0 21 10}}
} -result {{{0 0 10 10}} {{11 0 21 10}}}

test rects-pieces-chain {a middle rect joins the two ends into one piece} -body {
    list [llength [bola::rects::pieces {{0 0 10 10} {20 0 30 10}}]] \
        [bola::rects::pieces {{0 0 10 10} {20 0 30 10} {10 3 20 7}}]
} -result {2 {{{0 0 10 3} {20 0 30 3} {0 3 30 7} {0 7 10 10} {20 7 30 10}}}}

test rects-pieces-u {the two arms of a U are one piece with its foot} -body {
    bola::rects::pieces {{0 0 5 20} {15 0 20 20} {5 0 15 5}}
} -result {{{0 0 20 5} {0 5 5 20} {15 5 20 20}}}

test rects-pieces-orders {pieces come lowest first, then leftmost, in either input order} -body {
    set set {{50 0 60 10} {0 5 10 15} {20 0 30 3}}
    set forward [bola::rects::pieces $set]
    list [expr {$forward eq [bola::rects::pieces [lreverse $set]]}] $forward
} -result {1 {{{20 0 30 3}} {{50 0 60 10}} {{0 5 10 15}}}}

test rects-pieces-empty {an empty set has no pieces} -body {
    bola::rects::pieces {}
} -result {}

# CONTAINS

test rects-contains-inside {a point inside the union} -body {
    bola::rects::contains {{0 0 10 10} {10 0 20 10}} 10 5
} -result 1

test rects-contains-boundary {points on the outer boundary and a corner count} -body {
    list [bola::rects::contains {{0 0 10 10}} 0 5] [bola::rects::contains {{0 0 10 10}} 10 10]
} -result {1 1}

test rects-contains-outside {a point one unit outside} -body {
    bola::rects::contains {{0 0 10 10}} 11 5
} -result 0

test rects-contains-hole {the hole of a ring is outside, its rim inside} -body {
    list [bola::rects::contains $rects_ring 15 15] [bola::rects::contains $rects_ring 10 15]
} -result {0 1}

# RUN

test rects-run-wire {across the wire the run is its 1400 width} -body {
    bola::rects::run $rects_wire 2000 700 y
} -result {0 1400}

test rects-run-pad {across the pad the run is its 2800 width} -body {
    list [bola::rects::run $rects_wire 10000 700 y] [bola::rects::run $rects_wire 10000 1800 x]
} -result {{-700 2100} {8600 11400}}

test rects-run-along {along the wire the run passes through the pad} -body {
    bola::rects::run $rects_wire 2000 700 x
} -result {0 20000}

test rects-run-outside {a point off the metal has no run} -body {
    list [bola::rects::run $rects_wire 2000 1800 y] [bola::rects::run $rects_wire 2000 1800 x]
} -result {{} {}}

test rects-run-shared {a point on the edge shared by two wire halves} -body {
    set halves {{10000 0 20000 1400} {0 0 10000 1400}}
    list [bola::rects::run $halves 10000 700 x] [bola::rects::run $halves 10000 700 y]
} -result {{0 20000} {0 1400}}

test rects-run-pad-edge {on the side of the pad the run across takes the pad} -body {
    bola::rects::run $rects_wire 8600 700 y
} -result {-700 2100}

test rects-run-gap {runs do not jump a one-unit gap} -body {
    bola::rects::run {{0 0 10 10} {11 0 20 10}} 5 5 x
} -result {0 10}

test rects-run-axis {an axis other than x or y is refused} -body {
    bola::rects::run $rects_wire 2000 700 z
} -returnCodes error -errorCode {BOLA INPUT} -result {rects: bad axis {z}}

test rects-run-of {the run of whole numbers read without the checks is the run} -body {
    list [bola::rects::run_of $rects_wire 10000 700 y] [bola::rects::run_of $rects_wire 2000 700 x] \
        [bola::rects::run_of $rects_wire 2000 1800 y]
} -result {{-700 2100} {0 20000} {}}

# CUT

test rects-cut-covered {a rect that the set covers, by one rect or by two, leaves nothing} -body {
    list [bola::rects::cut {0 0 10 10} {{-5 -5 15 15}}] [bola::rects::cut {0 0 10 10} {{0 0 6 10} {5 0 10 10}}]
} -result {{} {}}

test rects-cut-apart {a set that misses the rect, or only touches it, leaves the rect} -body {
    list [bola::rects::cut {0 0 10 10} {{20 0 30 10}}] [bola::rects::cut {0 0 10 10} {{10 0 20 10}}]
} -result {{{0 0 10 10}} {{0 0 10 10}}}

test rects-cut-same {what is left is what subtract leaves, with the set in either order} -body {
    set set {{2 2 4 12} {-1 5 11 6}}
    list [expr {[bola::rects::normalize [bola::rects::cut {0 0 10 10} $set]]
            eq [bola::rects::subtract {{0 0 10 10}} $set]}] \
        [expr {[bola::rects::normalize [bola::rects::cut {0 0 10 10} [lreverse $set]]]
            eq [bola::rects::subtract {{0 0 10 10}} $set]}] \
        [bola::rects::area [bola::rects::cut {0 0 10 10} $set]]
} -result {1 1 76}

# BBOX AND POINT

test rects-bbox-orders {the box takes each extreme from a different rect} -body {
    set set {{5 -3 10 4} {-2 1 3 20}}
    list [bola::rects::bbox $set] [bola::rects::bbox [lreverse $set]]
} -result {{-2 -3 10 20} {-2 -3 10 20}}

test rects-bbox-empty {an empty set has no box} -body {
    bola::rects::bbox {}
} -result {}

test rects-point-orders {the point is the lowest, then leftmost, corner in either order} -body {
    set set {{30 0 40 10} {0 -5 10 15} {10 -5 20 3}}
    list [bola::rects::point_of $set] [bola::rects::point_of [lreverse $set]]
} -result {{0 -5} {0 -5}}

test rects-point-lowest {a lower rect wins over a more leftward one} -body {
    set set {{0 5 10 15} {50 0 60 10} {20 0 30 3}}
    list [bola::rects::point_of $set] [bola::rects::point_of [lreverse $set]]
} -result {{20 0} {20 0}}

test rects-point-merged {the point is taken after merging} -body {
    bola::rects::point_of {{5 0 10 10} {0 0 5 10}}
} -result {0 0}

test rects-point-empty {an empty set has no point} -body {
    bola::rects::point_of {}
} -result {}

# MICRONS

test rects-microns {lengths in microns} -body {
    lmap value {33100 33125 -25 0 70000 1 -70000} {bola::rects::to_microns $value}
} -result {3.31 3.3125 -0.0025 0 7 0.0001 -7}

test rects-microns-area {areas in square microns} -body {
    lmap value {2500 6760000 676000000 1 100000000 -150000000} {bola::rects::area_to_microns $value}
} -result {0.000025 0.0676 6.76 0.00000001 1 -1.5}

test rects-microns-bad {a fraction is refused} -body {
    bola::rects::to_microns 1.5
} -returnCodes error -errorCode {BOLA INPUT} -result {rects: bad number {1.5}}

# BAD INPUT

test rects-bad-inverted {an inverted rect is refused} -body {
    bola::rects::normalize {{0 0 10 10} {10 0 0 10}}
} -returnCodes error -errorCode {BOLA INPUT} -result {rects: bad rectangle {10 0 0 10}}

test rects-bad-flat {a rect of zero height is refused} -body {
    bola::rects::area {{0 5 10 5}}
} -returnCodes error -errorCode {BOLA INPUT} -result {rects: bad rectangle {0 5 10 5}}

test rects-bad-three {a rect of three numbers is refused} -body {
    bola::rects::pieces {{0 0 5}}
} -returnCodes error -errorCode {BOLA INPUT} -result {rects: bad rectangle {0 0 5}}

test rects-bad-fraction {a fractional coordinate is refused} -body {
    bola::rects::bbox {{0 0 1.5 4}}
} -returnCodes error -errorCode {BOLA INPUT} -result {rects: bad rectangle {0 0 1.5 4}}

test rects-bad-word {a word for a coordinate is refused} -body {
    bola::rects::subtract {{0 0 5 5}} {{0 abc 5 5}}
} -returnCodes error -errorCode {BOLA INPUT} -result {rects: bad rectangle {0 abc 5 5}}

test rects-bad-point {a fractional point is refused} -body {
    bola::rects::contains {{0 0 5 5}} 1.5 2
} -returnCodes error -errorCode {BOLA INPUT} -result {rects: bad point {1.5 2}}

# UNIT GRID
# Each seed draws fixed random sets on 0..20 and compares the results square
# by square with a count on the unit grid.

foreach seed {3 17 41} {
    test rects-grid-area-$seed "normalize and area on the unit grid, seed $seed" -body {
        expr {srand($seed)}
        set set [rects_grid::random_set 12]
        set normal [bola::rects::normalize $set]
        set expected [rects_grid::cells $set]
        list [expr {[rects_grid::cells $normal] eq $expected}] \
            [expr {[rects_grid::summed $normal] == [llength $expected]}] \
            [expr {[bola::rects::area $set] == [llength $expected]}]
    } -result {1 1 1}

    test rects-grid-subtract-$seed "subtract and intersect on the unit grid, seed $seed" -body {
        expr {srand($seed)}
        set a [rects_grid::random_set 10]
        set b [rects_grid::random_set 10]
        set cells_b [rects_grid::cells $b]
        set outside {}
        set inside {}
        foreach cell [rects_grid::cells $a] {
            if {$cell in $cells_b} {
                lappend inside $cell
            } else {
                lappend outside $cell
            }
        }
        set difference [bola::rects::subtract $a $b]
        set common [bola::rects::intersect $a $b]
        list [expr {[rects_grid::cells $difference] eq $outside}] \
            [expr {[rects_grid::summed $difference] == [llength $outside]}] \
            [expr {[rects_grid::cells $common] eq $inside}] \
            [expr {[rects_grid::summed $common] == [llength $inside]}]
    } -result {1 1 1 1}

    test rects-grid-pieces-$seed "pieces on the unit grid, seed $seed" -body {
        expr {srand($seed)}
        set set [rects_grid::random_set 14]
        set expected [rects_grid::ordered [rects_grid::components [rects_grid::cells $set]]]
        set found {}
        foreach piece [bola::rects::pieces $set] {
            lappend found [rects_grid::cells $piece]
        }
        expr {$found eq $expected}
    } -result 1
}

# POLYGONS

test rects-polygon-l {an L cut into rectangles, given either way round} -body {
    list [bola::rects::polygon {0 0 20 0 20 10 10 10 10 30 0 30}] \
        [bola::rects::polygon {0 0 0 30 10 30 10 10 20 10 20 0}]
} -result {{{{0 0 20 10} {0 10 10 30}} {}} {{{0 0 20 10} {0 10 10 30}} {}}}

test rects-polygon-slanted {a polygon with a slanted edge is not cut} -body {
    bola::rects::polygon {0 0 10 0 10 10}
} -result {{} {polygon with a slanted edge}}

test rects-polygon-crossing {a polygon that crosses itself is not cut} -body {
    bola::rects::polygon {0 0 20 0 20 10 10 10 10 -10 0 -10 0 0}
} -result {{} {self-overlapping polygon}}

# LEF PATHS

test rects-path-ends {a path reaches half its width past both ends and fills its corner} -body {
    bola::rects::path {0 0 100 0 100 50} 20
} -result {{{-10 -10 110 10} {90 -10 110 60}} {}}

test rects-path-point {a path of one point is a square of its width} -body {
    bola::rects::path {10 10} 20
} -result {{{0 0 20 20}} {}}

test rects-path-odd {a path whose width has no half on the grid is not judged} -body {
    lindex [bola::rects::path {0 0 100 0} 5] 1
} -result {path of width 0.0005 um, which has no half on the 0.1 nm grid}
