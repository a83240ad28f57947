package require tcltest
namespace import tcltest::*

namespace eval bola {}
source [file join $::root bola connect.tcl]

# Pieces as lists of {layer index}, one list for each piece, sorted
proc connect_case {layers {cuts {}}} {
    bola::connect::pass $layers $cuts
    set pieces {}
    dict for {layer rects} $layers {
        set index 0
        foreach merged $bola::connect::where($layer) {
            dict lappend pieces [lindex $bola::connect::roots($layer) $merged] [list $layer $index]
            incr index
        }
    }
    return [lsort [lmap piece [dict values $pieces] {lsort $piece}]]
}

# ONE LAYER

test connect-edge {rects that share an edge are one piece} -body {
    connect_case {met1 {{0 0 100 100} {100 0 200 100}}}
} -result {{{met1 0} {met1 1}}}

test connect-corner {rects that meet only at a corner are two pieces} -body {
    connect_case {met1 {{0 0 100 100} {100 100 200 200}}}
} -result {{{met1 0}} {{met1 1}}}

test connect-apart {rects one unit apart are two pieces, in either order} -body {
    list [connect_case {met1 {{0 0 100 100} {101 0 200 100}}}] \
        [connect_case {met1 {{101 0 200 100} {0 0 100 100}}}]
} -result {{{{met1 0}} {{met1 1}}} {{{met1 0}} {{met1 1}}}}

test connect-bin-edge {rects that meet on a bin edge, at negative coordinates too, are one piece} -body {
    list [connect_case {met1 {{5000 0 10000 100} {10000 0 15000 100}}}] \
        [connect_case {met1 {{-15000 0 -10000 100} {-10000 0 -5000 100}}}]
} -result {{{{met1 0} {met1 1}}} {{{met1 0} {met1 1}}}}

test connect-chain {a chain across many bins is one piece} -body {
    set rects {}
    for {set i 0} {$i < 50} {incr i} {
        lappend rects [list [expr {$i * 3000}] 0 [expr {$i * 3000 + 3000}] 100]
    }
    llength [connect_case [list met1 $rects]]
} -result 1

test connect-long {a long rect joins a short one far from its start} -body {
    connect_case {met1 {{0 0 900000 100} {850000 100 850100 200}}}
} -result {{{met1 0} {met1 1}}}

# CUTS

test connect-cut {a cut joins the rects of its two layers that it overlaps} -body {
    connect_case {met1 {{0 0 100 100}} met2 {{0 0 100 300}} li1 {{0 0 100 100}}} {{met1 met2 {{20 20 80 80}}}}
} -result {{{li1 0}} {{met1 0} {met2 0}}}

test connect-cut-edge {a cut that only touches a rect at its edge joins nothing} -body {
    connect_case {met1 {{0 0 100 100}} met2 {{100 0 200 100}}} {{met1 met2 {{40 40 100 80}}}}
} -result {{{met1 0}} {{met2 0}}}

test connect-cut-two {a cut over two rects of one layer joins both} -body {
    connect_case {met1 {{0 0 100 100} {200 0 300 100}} met2 {{0 0 300 100}}} {{met1 met2 {{50 40 250 60}}}}
} -result {{{met1 0} {met1 1} {met2 0}}}

test connect-cut-missing-layer {a cut to a layer without rects joins what there is} -body {
    connect_case {met1 {{0 0 100 100}}} {{met1 met2 {{20 20 80 80}}}}
} -result {{{met1 0}}}

# QUERIES

test connect-piece-at {the piece under a point, the lower one where two meet, and none off metal} -body {
    bola::connect::pass {met1 {{0 0 100 100} {100 100 200 200}}} {}
    list [bola::connect::piece_at met1 50 50] [bola::connect::piece_at met1 150 150] \
        [bola::connect::piece_at met1 100 100] [bola::connect::piece_at met1 300 300] \
        [bola::connect::piece_at met2 50 50]
} -result {0 1 0 -1 -1}

test connect-rects-of {rects of the named pieces, all or those that reach a region} -body {
    bola::connect::pass {met1 {{0 0 100 100} {100 0 200 50} {500 0 600 100}}} {}
    set near [bola::connect::piece_at met1 50 50]
    set far [bola::connect::piece_at met1 550 50]
    list [bola::connect::rects_of met1 [list $near 1]] [bola::connect::rects_of met1 [list $near 1] {150 25 150 25}] \
        [bola::connect::rects_of met1 [list $far 1] {0 0 1000 1000}]
} -result {{{0 0 100 100} {100 0 200 50}} {{100 0 200 50}} {{500 0 600 100}}}

# MERGING

test connect-merged-band {strips of one band that touch or overlap are one rect, and then one column} -body {
    list [bola::connect::merged {{0 0 100 100} {100 0 200 100} {0 100 200 200}}] \
        [bola::connect::merged {{100 0 200 100} {0 0 150 100}}]
} -result {{{{0 0 200 200}} {0 0 0}} {{{0 0 200 100}} {0 0}}}

test connect-merged-apart {strips one unit apart, or of other bands or columns, stay apart} -body {
    list [bola::connect::merged {{0 0 100 100} {101 0 200 100}}] \
        [bola::connect::merged {{0 0 100 100} {100 0 200 50} {0 101 100 200}}]
} -result {{{{0 0 100 100} {101 0 200 100}} {0 1}} {{{0 0 100 100} {0 101 100 200} {100 0 200 50}} {0 2 1}}}

test connect-merged-pieces {merging leaves the pieces as they were: an L, a corner and a gap} -body {
    connect_case {li1 {{0 0 100 50} {100 0 200 50} {0 50 50 100} {200 50 300 100} {0 150 100 200}}}
} -result {{{li1 0} {li1 1} {li1 2}} {{li1 3}} {{li1 4}}}

# A contact of a .mag is material of both its layers, and its cut entry says
# where its rects start in each layer's list.
test connect-cut-copies {a cut given by its copies joins as one found by overlap, merged or not} -body {
    set layers {li1 {{0 0 100 100} {100 0 200 100} {300 0 400 100}} met1 {{0 0 50 100} {100 0 200 100} {250 0 450 100}}}
    list [connect_case $layers {{li1 met1 {{100 0 200 100}} 1 1}}] \
        [connect_case $layers {{li1 met1 {{100 0 200 100}}}}]
} -result {{{{li1 0} {li1 1} {met1 1}} {{li1 2}} {{met1 0}} {{met1 2}}} {{{li1 0} {li1 1} {met1 1}} {{li1 2}} {{met1 0}} {{met1 2}}}}

# A net of at most bola::connect::few rects on a layer is read whole, and a
# larger one through the bins. Both must give the same rects.
proc connect_ladder {count} {
    set rects {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rects [list [expr {$i * 100}] [expr {($i % 2) * 50}] [expr {$i * 100 + 100}] [expr {($i % 2) * 50 + 100}]]
    }
    bola::connect::pass [list met1 $rects] {}
    set piece [bola::connect::piece_at met1 50 50]
    return [list [llength [bola::connect::rects_of met1 [list $piece 1]]] \
        [bola::connect::rects_of met1 [list $piece 1] {10050 120 10150 130}]]
}

test connect-few {a net at the limit and one rect past it give the same rects of a region} -body {
    list $bola::connect::few [connect_ladder $bola::connect::few] [connect_ladder [expr {$bola::connect::few + 1}]]
} -result {256 {256 {{10100 50 10200 150}}} {257 {{10100 50 10200 150}}}}
