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
        foreach root $bola::connect::roots($layer) {
            dict lappend pieces $root [list $layer $index]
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
    bola::connect::pass {met1 {{0 0 100 100} {100 0 200 100} {500 0 600 100}}} {}
    list [bola::connect::rects_of met1 {0 1}] [bola::connect::rects_of met1 {0 1} {150 50 150 50}] \
        [bola::connect::rects_of met1 {2 1} {0 0 1000 1000}]
} -result {{{0 0 100 100} {100 0 200 100}} {{100 0 200 100}} {{500 0 600 100}}}
