package require tcltest
namespace import tcltest::*

namespace eval bola {}
source [file join $::root bola rects.tcl]
source [file join $::root bola lef.tcl]
source [file join $::root bola connect.tcl]
source [file join $::root bola layout.tcl]
source [file join $::root bola checks.tcl]

namespace eval checks_case {
    variable tech [bola::lef::read [file join $::env(PDK_ROOT) sky130A libs.ref \
        sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]]
}

# Microns to 0.1 nm, exact for the few decimals used here
proc checks_case::u {value} {
    return [expr {round($value * 10000)}]
}

proc checks_case::box {args} {
    return [lmap value $args {u $value}]
}

proc checks_case::shape {layer x1 y1 x2 y2} {
    set points [box $x1 $y1 $x2 $y2]
    return [dict create layer $layer kind rect line 0 points $points rects [list $points] slanted 0]
}

proc checks_case::pin {name args} {
    return [dict create name $name line 0 direction INPUT use SIGNAL \
        ports [list [dict create class "" shapes $args line 0]]]
}

proc checks_case::macro {args} {
    set macro [dict create name cell line 0 class BLOCK size [box 7.82 2.72] \
        origin {0 0} sites {} pins {} obs {}]
    foreach {key value} $args {
        dict set macro $key $value
    }
    return $macro
}

proc checks_case::label {text type layer x1 y1 x2 y2} {
    return [dict create text $text type $type layer $layer rect [box $x1 $y1 $x2 $y2] port 1 index 1]
}

# NETS is a dict text -> layer -> rects. The rects are joined by the same
# connectivity pass as a real layout's, through CUTS ({lower upper rects}),
# and the labels name the pieces.
proc checks_case::layout {labels nets {cuts {}}} {
    set layers {}
    dict for {text by_layer} $nets {
        dict for {layer rects} $by_layer {
            dict lappend layers $layer {*}$rects
        }
    }
    bola::connect::pass $layers $cuts
    return [dict create cell cell file cell.mag boundary [box 0 0 7.82 2.72] labels $labels \
        nets [bola::layout::nets $labels] unjudged {}]
}

proc checks_case::messages {findings} {
    return [lmap finding $findings {
        list [dict get $finding check] [dict get $finding object] [dict get $finding message]
    }]
}

proc checks_case::run {check macro layout} {
    variable tech
    return [messages [bola::checks::$check cell $macro $tech $layout]]
}

# A met2 pad of A, 0.28 x 0.37, with its label over all of it
proc checks_case::pad_layout {} {
    return [layout [list [label A metal2 met2 3.31 0.835 3.59 1.205]] \
        [dict create A [dict create met2 [list [box 3.31 0.835 3.59 1.205]]]]]
}

# PINS

test checks-pins-clean {a PIN equal to its labelled pad gives no finding} -body {
    checks_case::run pins \
        [checks_case::macro pins [dict create A [checks_case::pin A [checks_case::shape met2 3.31 0.835 3.59 1.205]]]] \
        [checks_case::pad_layout]
} -result {}

test checks-pins-narrow {a PIN 0.005 um narrower than its wire is named with both widths} -body {
    checks_case::run pins \
        [checks_case::macro pins [dict create A [checks_case::pin A [checks_case::shape met2 3.315 0.835 3.59 1.205]]]] \
        [checks_case::pad_layout]
} -result {{pins A/met2 {PIN is 0.275 um across the wire at the label, the drawn wire 0.28 um}}}

test checks-pins-wide {a PIN 0.005 um wider than its wire leaves the net and the label} -body {
    checks_case::run pins \
        [checks_case::macro pins [dict create A [checks_case::pin A [checks_case::shape met2 3.31 0.835 3.595 1.205]]]] \
        [checks_case::pad_layout]
} -result {{pins A/met2 {PIN has 0.00185 um² off the drawn met2 of net A}} {pins A/met2 {PIN reaches 0.00185 um² past the port labels of A on met2}} {pins A/met2 {PIN is 0.285 um across the wire at the label, the drawn wire 0.28 um}}}

test checks-pins-label-off {a label beside its metal is named} -body {
    set layout [checks_case::layout [list [checks_case::label A metal2 met2 3.91 0.835 4.19 1.205]] \
        [dict create A [dict create met2 [list [checks_case::box 3.31 0.835 3.59 1.205]]]]]
    checks_case::run pins \
        [checks_case::macro pins [dict create A [checks_case::pin A [checks_case::shape met2 3.91 0.835 4.19 1.205]]]] \
        $layout
} -result {{pins A/met2 {PIN has 0.1036 um² off the drawn met2 of net A}} {pins A/met2 {label is not on drawn met2}}}

test checks-pins-no-pin {a labelled port without a PIN, and a PIN without a label} -body {
    checks_case::run pins \
        [checks_case::macro pins [dict create B [checks_case::pin B [checks_case::shape met2 1.93 0.835 2.21 1.205]]]] \
        [checks_case::pad_layout]
} -result {{pins A {labelled port on metal2 has no PIN in the LEF}} {pins B {PIN has no labelled port in the layout}}}

test checks-pins-grown {a PIN that also holds the met1 under its pad is past its labels} -body {
    set layout [checks_case::layout [list [checks_case::label A metal2 met2 3.31 0.835 3.59 1.205]] \
        [dict create A [dict create met2 [list [checks_case::box 3.31 0.835 3.59 1.205]] \
            met1 [list [checks_case::box 3.29 0.89 3.61 1.15]]]] \
        [list [list met1 met2 [list [checks_case::box 3.35 0.95 3.55 1.09]]]]]
    checks_case::run pins \
        [checks_case::macro pins [dict create A [checks_case::pin A \
            [checks_case::shape met2 3.31 0.835 3.59 1.205] [checks_case::shape met1 3.29 0.89 3.61 1.15]]]] \
        $layout
} -result {{pins A/met1 {PIN reaches 0.0832 um² past the port labels of A on met1}}}

test checks-pins-stretched {a pad stretched along its own wire is past its label} -body {
    set layout [checks_case::layout [list [checks_case::label A metal2 met2 3.31 0.835 3.59 1.205]] \
        [dict create A [dict create met2 [list [checks_case::box 3.31 0.835 3.59 2.205]]]]]
    checks_case::run pins \
        [checks_case::macro pins [dict create A [checks_case::pin A [checks_case::shape met2 3.31 0.835 3.59 1.705]]]] \
        $layout
} -result {{pins A/met2 {PIN reaches 0.14 um² past the port labels of A on met2}}}

# The width across is taken on the shorter run through the label, so a wire
# running along x and one running along y must both give their own width.
test checks-pins-across-x {a wire along x is measured across y} -body {
    set layout [checks_case::layout [list [checks_case::label CLK metal1 met1 1 1.39 2 1.67]] \
        [dict create CLK [dict create met1 [list [checks_case::box 0 1.39 7.82 1.67]]]]]
    checks_case::run pins \
        [checks_case::macro pins [dict create CLK [checks_case::pin CLK [checks_case::shape met1 1 1.40 2 1.67]]]] \
        $layout
} -result {{pins CLK/met1 {PIN is 0.27 um across the wire at the label, the drawn wire 0.28 um}}}

test checks-pins-across-y {a wire along y is measured across x} -body {
    set layout [checks_case::layout [list [checks_case::label CLK metal1 met1 1.39 1 1.67 2]] \
        [dict create CLK [dict create met1 [list [checks_case::box 1.39 0 1.67 2.72]]]]]
    checks_case::run pins \
        [checks_case::macro pins [dict create CLK [checks_case::pin CLK [checks_case::shape met1 1.40 1 1.67 2]]]] \
        $layout
} -result {{pins CLK/met1 {PIN is 0.27 um across the wire at the label, the drawn wire 0.28 um}}}

# A long wire is read whole, however far it runs from the label.
test checks-pins-long-wire {a wire 30 um long is measured across, narrow PIN and equal PIN} -body {
    set layout [checks_case::layout [list [checks_case::label CLK metal1 met1 15 1.39 15.5 1.67]] \
        [dict create CLK [dict create met1 [list [checks_case::box 0 1.39 30 1.67]]]]]
    list [checks_case::run pins \
            [checks_case::macro pins [dict create CLK [checks_case::pin CLK [checks_case::shape met1 15 1.40 15.5 1.67]]]] \
            $layout] \
        [checks_case::run pins \
            [checks_case::macro pins [dict create CLK [checks_case::pin CLK [checks_case::shape met1 15 1.39 15.5 1.67]]]] \
            $layout]
} -result {{{pins CLK/met1 {PIN is 0.27 um across the wire at the label, the drawn wire 0.28 um}}} {}}

# A net of more than bola::connect::few rects on the layer is read along the
# lines through the label, widened until the run ends inside them; a smaller
# one is read whole. Both give the same width.
proc checks_case::comb {stubs} {
    set rects [list [box 0 1.39 30 1.67]]
    for {set i 0} {$i < $stubs} {incr i} {
        lappend rects [list [expr {$i * 1000}] [u 1.2] [expr {$i * 1000 + 500}] [u 1.39]]
    }
    set layout [layout [list [label CLK metal1 met1 15 1.39 15.5 1.67]] [dict create CLK [dict create met1 $rects]]]
    return [list [bola::layout::metal_count $layout CLK met1] [run pins \
        [macro pins [dict create CLK [pin CLK [shape met1 15 1.40 15.5 1.67]]]] $layout]]
}

test checks-pins-big-net {a wire of a net at the limit of rects and one past it are measured alike} -body {
    list [checks_case::comb [expr {$bola::connect::few - 1}]] [checks_case::comb $bola::connect::few]
} -result {{256 {{pins CLK/met1 {PIN is 0.27 um across the wire at the label, the drawn wire 0.28 um}}}} {257 {{pins CLK/met1 {PIN is 0.27 um across the wire at the label, the drawn wire 0.28 um}}}}}

test checks-pins-long-label {a label longer than the window is measured over its whole length} -body {
    set layout [checks_case::layout [list [checks_case::label CLK metal1 met1 1 1.39 6 1.67]] \
        [dict create CLK [dict create met1 [list [checks_case::box 0 1.39 7.82 1.67] [checks_case::box 5.5 1.2 5.7 1.39]]]]]
    list [checks_case::run pins \
            [checks_case::macro pins [dict create CLK [checks_case::pin CLK [checks_case::shape met1 1 1.39 6 1.67]]]] \
            $layout] \
        [checks_case::run pins \
            [checks_case::macro pins [dict create CLK [checks_case::pin CLK [checks_case::shape met1 1 1.39 5.9 1.67]]]] \
            $layout]
} -result {{} {{pins CLK/met1 {PIN covers only part of the label}}}}

test checks-pins-cut-rects {a PIN given as overlapping rects, in either order, is judged as their union} -body {
    set layout [checks_case::layout [list [checks_case::label A metal2 met2 3.31 0.835 3.59 1.205]] \
        [dict create A [dict create met2 [list [checks_case::box 3.31 0.835 3.59 1.205]]]]]
    set one [checks_case::shape met2 3.31 0.835 3.59 1.1]
    set two [checks_case::shape met2 3.31 1.0 3.60 1.205]
    list [checks_case::run pins [checks_case::macro pins [dict create A [checks_case::pin A $one $two]]] $layout] \
        [checks_case::run pins [checks_case::macro pins [dict create A [checks_case::pin A $two $one]]] $layout]
} -result {{{pins A/met2 {PIN has 0.00205 um² off the drawn met2 of net A}} {pins A/met2 {PIN reaches 0.00205 um² past the port labels of A on met2}}} {{pins A/met2 {PIN has 0.00205 um² off the drawn met2 of net A}} {pins A/met2 {PIN reaches 0.00205 um² past the port labels of A on met2}}}}

test checks-pins-slanted {a slanted polygon is named as not judged} -body {
    set slanted [dict create layer met2 kind polygon line 0 points [checks_case::box 3.31 0.835 3.59 0.835 3.59 1.205] rects {} slanted 1 problem {polygon with a slanted edge}]
    checks_case::run pins \
        [checks_case::macro pins [dict create A [checks_case::pin A [checks_case::shape met2 3.31 0.835 3.59 1.205] $slanted]]] \
        [checks_case::pad_layout]
} -result {{pins A/met2 {polygon with a slanted edge, so the shape is not judged}}}

# BOUNDARY

test checks-boundary-equal {SIZE equal to the boundary gives no finding} -body {
    checks_case::run boundary [checks_case::macro] [checks_case::pad_layout]
} -result {}

test checks-boundary-wide {SIZE one grid step wider than the boundary} -body {
    checks_case::run boundary [checks_case::macro size [checks_case::box 7.825 2.72]] [checks_case::pad_layout]
} -result {{boundary SIZE {SIZE 7.825 BY 2.72 differs from the drawn boundary, 7.82 by 2.72}}}

test checks-boundary-low {SIZE one grid step lower than the boundary} -body {
    checks_case::run boundary [checks_case::macro size [checks_case::box 7.82 2.715]] [checks_case::pad_layout]
} -result {{boundary SIZE {SIZE 7.82 BY 2.715 differs from the drawn boundary, 7.82 by 2.72}}}

test checks-boundary-origin {an ORIGIN one grid step off} -body {
    checks_case::run boundary [checks_case::macro origin [checks_case::box 0 -0.005]] [checks_case::pad_layout]
} -result {{boundary ORIGIN {ORIGIN 0 -0.005 puts the boundary's lower-left corner at (0, -0.005), not (0, 0)}}}

test checks-boundary-moved {a boundary off (0, 0) needs the ORIGIN that brings it back} -body {
    set layout [checks_case::pad_layout]
    dict set layout boundary [checks_case::box -0.46 0 7.36 2.72]
    list [checks_case::run boundary [checks_case::macro] $layout] \
        [checks_case::run boundary [checks_case::macro origin [checks_case::box 0.46 0]] $layout]
} -result {{{boundary ORIGIN {ORIGIN 0 0 puts the boundary's lower-left corner at (-0.46, 0), not (0, 0)}}} {}}

test checks-boundary-none {a layout without a drawn boundary is a finding} -body {
    set layout [checks_case::pad_layout]
    dict set layout boundary {}
    checks_case::run boundary [checks_case::macro] $layout
} -result {{boundary boundary {the layout has no drawn boundary (neither prBoundary nor FIXED_BBOX)}}}

test checks-boundary-no-size {a LEF without SIZE is a finding} -body {
    checks_case::run boundary [dict remove [checks_case::macro] size] [checks_case::pad_layout]
} -result {{boundary SIZE {the LEF has no SIZE}}}

# CLASS

test checks-class-block-site {a SITE on a CLASS BLOCK} -body {
    checks_case::run class [checks_case::macro sites {{unithd 7}}] [checks_case::pad_layout]
} -result {{class SITE {CLASS BLOCK carries SITE unithd}}}

test checks-class-block {a CLASS BLOCK without SITE} -body {
    checks_case::run class [checks_case::macro] [checks_case::pad_layout]
} -result {}

test checks-class-core {CLASS CORE on the kit's site, without one, and on an unknown one} -body {
    list [checks_case::run class [checks_case::macro class CORE sites {{unithd 7}}] [checks_case::pad_layout]] \
        [checks_case::run class [checks_case::macro class CORE] [checks_case::pad_layout]] \
        [checks_case::run class [checks_case::macro class {CORE TIEHIGH} sites {{nokit 7}}] [checks_case::pad_layout]]
} -result {{} {{class SITE {CLASS CORE carries no SITE}}} {{class SITE {SITE nokit is not defined in the technology LEF}}}}

test checks-class-none {a MACRO without CLASS} -body {
    checks_case::run class [dict remove [checks_case::macro] class] [checks_case::pad_layout]
} -result {{class CLASS {the LEF has no CLASS}}}

# GRID

test checks-grid-half {a pin half a grid step off} -body {
    checks_case::run grid \
        [checks_case::macro pins [dict create A [checks_case::pin A [checks_case::shape met2 3.3125 0.835 3.5925 1.205]]]] \
        [checks_case::pad_layout]
} -result {{grid A/met2 {RECT 3.3125 0.835 3.5925 1.205 has 3.3125 3.5925 off the 0.005 um grid}}}

test checks-grid-on {a pin on the grid, negative coordinates included} -body {
    checks_case::run grid \
        [checks_case::macro pins [dict create A [checks_case::pin A [checks_case::shape met2 -0.005 0.835 3.59 1.205]]]] \
        [checks_case::pad_layout]
} -result {}

test checks-grid-size-obs {SIZE, ORIGIN and OBS off the grid, by one 0.1 nm unit} -body {
    checks_case::run grid \
        [checks_case::macro size {78201 27200} origin {0 -1} obs [list [checks_case::shape met1 0 0 1.0001 1]]] \
        [checks_case::pad_layout]
} -result {{grid SIZE {SIZE 7.8201 2.72 has 7.8201 off the 0.005 um grid}} {grid ORIGIN {ORIGIN 0 -0.0001 has -0.0001 off the 0.005 um grid}} {grid OBS/met1 {RECT 0 0 1.0001 1 has 1.0001 off the 0.005 um grid}}}

# AREA

test checks-area-least {a met2 pin of exactly AREA passes} -body {
    checks_case::run area \
        [checks_case::macro pins [dict create A [checks_case::pin A [checks_case::shape met2 0 0 0.26 0.26]]]] \
        [checks_case::pad_layout]
} -result {}

test checks-area-under {a met2 pin 0.000025 um² under AREA} -body {
    checks_case::run area \
        [checks_case::macro pins [dict create A [checks_case::pin A [checks_case::shape met2 0 0 0.255 0.265]]]] \
        [checks_case::pad_layout]
} -result {{area A/met2 {pin piece of 0.067575 um² is under the met2 AREA of 0.0676 um²}}}

test checks-area-pieces {only the small one of two pieces is named, in either order} -body {
    set large [checks_case::shape met2 0 0 0.28 0.37]
    set small [checks_case::shape met2 1 0 1.2 0.2]
    list [checks_case::run area [checks_case::macro pins [dict create A [checks_case::pin A $large $small]]] [checks_case::pad_layout]] \
        [checks_case::run area [checks_case::macro pins [dict create A [checks_case::pin A $small $large]]] [checks_case::pad_layout]]
} -result {{{area A/met2 {pin piece of 0.04 um² is under the met2 AREA of 0.0676 um²}}} {{area A/met2 {pin piece of 0.04 um² is under the met2 AREA of 0.0676 um²}}}}

test checks-area-joined {two small shapes that touch make one piece over AREA} -body {
    checks_case::run area \
        [checks_case::macro pins [dict create A [checks_case::pin A \
            [checks_case::shape met2 0 0 0.2 0.2] [checks_case::shape met2 0.2 0 0.4 0.2]]]] \
        [checks_case::pad_layout]
} -result {}

test checks-area-corner {two shapes that meet at a corner are two pieces} -body {
    checks_case::run area \
        [checks_case::macro pins [dict create A [checks_case::pin A \
            [checks_case::shape met1 0 0 0.25 0.25] [checks_case::shape met1 0.25 0.25 0.5 0.5]]]] \
        [checks_case::pad_layout]
} -result {{area A/met1 {pin piece of 0.0625 um² is under the met1 AREA of 0.083 um²}} {area A/met1 {pin piece of 0.0625 um² is under the met1 AREA of 0.083 um²}}}

test checks-area-well {a pin on nwell is no routing layer and is not judged for area} -body {
    checks_case::run area \
        [checks_case::macro pins [dict create VPB [checks_case::pin VPB [checks_case::shape nwell 0 0 0.1 0.1]]]] \
        [checks_case::pad_layout]
} -result {}

# MAG FILES AND THE TECHNOLOGY MAP

proc checks_case::mag {text} {
    set folder [file join $::root build tests checks]
    file mkdir $folder
    set path [file join $folder case.mag]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test checks-mag-read {rects and labels of a .mag at magscale 1 2, label text with a space} -body {
    set data [bola::layout::read_mag [checks_case::mag "magic\ntech sky130A\nmagscale 1 2\n<< metal2 >>\nrect 662 167 718 241\n<< labels >>\nflabel metal2 s 662 167 718 241 0 FreeSans 160 0 0 0 A\nport 1 nsew signal input\nrlabel metal1 0 0 0 0 1 two words\n<< properties >>\nstring FIXED_BBOX 0 0 1564 544\n<< end >>\n"]]
    list [dict get $data shapes] [lmap label [dict get $data labels] {dict get $label text}] \
        [dict get [lindex [dict get $data labels] 0] rect] [dict get [lindex [dict get $data labels] 0] port] \
        [dict get $data properties FIXED_BBOX]
} -result {{metal2 {{33100 8350 35900 12050}}} {A {two words}} {33100 8350 35900 12050} 1 {0 0 1564 544}}

test checks-mag-scale {a file written without magscale is in lambda, 0.01 um} -body {
    set data [bola::layout::read_mag [checks_case::mag "magic\ntech sky130A\n<< metal1 >>\nrect 0 136 782 272\n<< end >>\n"]]
    dict get $data shapes
} -result {metal1 {{0 13600 78200 27200}}}

test checks-mag-cut {a .mag cut off before its end fails} -body {
    bola::layout::read_mag [checks_case::mag "magic\ntech sky130A\n<< metal1 >>\nrect 0 136 782 272\n"]
} -returnCodes error -match glob -result {layout: *case.mag ends before << end >>}

test checks-mag-garbled {a rect with a word for a number fails} -body {
    bola::layout::read_mag [checks_case::mag "magic\n<< metal1 >>\nrect 0 136 abc 272\n<< end >>\n"]
} -returnCodes error -match glob -result {layout: *case.mag:3: abc is not a whole number}

test checks-mag-unknown {an unknown line fails} -body {
    bola::layout::read_mag [checks_case::mag "magic\n<< metal1 >>\nbox2 0 136 2 272\n<< end >>\n"]
} -returnCodes error -match glob -result {layout: *case.mag:3: cannot read: box2 0 136 2 272}

test checks-mag-label-spaces {a label with more than one space between its words reads as Magic's own form} -body {
    set one [bola::layout::read_mag [checks_case::mag "magic\ntech sky130A\nmagscale 1 2\n<< labels >>\nflabel metal2 s 662 167 718 241 0 FreeSans 160 0 0 0 A B\nrlabel metal1 0 -48 1380 48 8 VGND\n<< end >>\n"]]
    set two [bola::layout::read_mag [checks_case::mag "magic\ntech sky130A\nmagscale 1 2\n<< labels >>\nflabel  metal2 s 662  167 718 241 0 FreeSans 160 0 0 0  A B\nrlabel metal1  0 -48 1380 48 8   VGND\n<< end >>\n"]]
    list [expr {[dict get $one labels] eq [dict get $two labels]}] [lmap label [dict get $one labels] {dict get $label text}] \
        [dict get [lindex [dict get $one labels] 1] rect]
} -result {1 {{A B} VGND} {0 -2400 69000 2400}}

test checks-mag-label-leading-zero {a coordinate with a leading zero reads as decimal, not octal} -body {
    set data [bola::layout::read_mag [checks_case::mag "magic\ntech sky130A\n<< labels >>\nrlabel metal1 010 0 020 010 1 A\nrlabel  metal1 010 0 020 010 1 B\n<< end >>\n"]]
    lmap label [dict get $data labels] {dict get $label rect}
} -result {{1000 0 2000 1000} {1000 0 2000 1000}}

test checks-mag-label-no-text {a label without text fails} -body {
    bola::layout::read_mag [checks_case::mag "magic\n<< labels >>\nrlabel metal1 0 0 10 10 1\n<< end >>\n"]
} -returnCodes error -match glob -result {layout: *case.mag:3: a label without text}

test checks-tech-map {met1 is metal1 with mcon and via1, li1 takes the local interconnect contacts} -body {
    set material [bola::layout::read_tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    list [dict get $material met1] [dict get $material met2] \
        [expr {"ndiffc" in [dict get $material li1] && "polycont" in [dict get $material li1]}]
} -result {{metal1 via1 viali} {metal2 via1 via2} 1}

test checks-tech-missing {a missing technology file fails} -body {
    bola::layout::read_tech /nokit/sky130A.tech
} -returnCodes error -result {layout: cannot read the Magic technology file /nokit/sky130A.tech}

# WIDTH OVER THE LABEL

# A tap's met1 landing hangs 0.035 um under the VDD rail at the label's
# centre, as in dp_tapend. The rail is still 0.26 um wide over the label.
test checks-pins-landing {a landing under part of the label does not widen the rail} -body {
    set layout [checks_case::layout [list [checks_case::label VDD metal1 met1 0 2.46 0.92 2.72]] \
        [dict create VDD [dict create met1 [list [checks_case::box 0 2.46 0.92 2.72] [checks_case::box 0.315 2.425 0.605 2.46]]]]]
    checks_case::run pins \
        [checks_case::macro size [checks_case::box 0.92 2.72] pins [dict create VDD [checks_case::pin VDD [checks_case::shape met1 0 2.46 0.92 2.72]]]] \
        $layout
} -result {}

test checks-pins-widened {a wire wider over the whole label needs the wider PIN} -body {
    set layout [checks_case::layout [list [checks_case::label VDD metal1 met1 0 2.46 0.92 2.72]] \
        [dict create VDD [dict create met1 [list [checks_case::box 0 2.46 0.92 2.72] [checks_case::box 0 2.425 0.92 2.46]]]]]
    checks_case::run pins \
        [checks_case::macro size [checks_case::box 0.92 2.72] pins [dict create VDD [checks_case::pin VDD [checks_case::shape met1 0 2.46 0.92 2.72]]]] \
        $layout
} -result {{pins VDD/met1 {PIN is 0.26 um across the wire at the label, the drawn wire 0.295 um}}}

test checks-pins-short {a PIN shorter than its label along the wire} -body {
    checks_case::run pins \
        [checks_case::macro pins [dict create A [checks_case::pin A [checks_case::shape met2 3.31 0.835 3.59 1.105]]]] \
        [checks_case::pad_layout]
} -result {{pins A/met2 {PIN covers only part of the label}}}

test checks-pins-overhang {a label that reaches past the end of its wire} -body {
    set layout [checks_case::layout [list [checks_case::label A metal2 met2 3.31 0.835 3.59 1.305]] \
        [dict create A [dict create met2 [list [checks_case::box 3.31 0.835 3.59 1.205]]]]]
    checks_case::run pins \
        [checks_case::macro pins [dict create A [checks_case::pin A [checks_case::shape met2 3.31 0.835 3.59 1.205]]]] \
        $layout
} -result {{pins A/met2 {label reaches past its drawn met2}}}

test checks-pins-unjudged {a shape that is not a rectangle is named once with its count} -body {
    set layout [checks_case::pad_layout]
    dict set layout unjudged [list [dict create layer met1 count 8192 point [checks_case::box 1 1] \
        text "leaf 68/20: polygon with a slanted edge at (0.1, 0.2)"]]
    checks_case::run pins \
        [checks_case::macro pins [dict create A [checks_case::pin A [checks_case::shape met2 3.31 0.835 3.59 1.205]]]] \
        $layout
} -result {{pins met1 {leaf 68/20: polygon with a slanted edge at (0.1, 0.2), placed 8192 times, is not judged and joins no net}}}

# WIRE WIDTH AT A BRANCH
# The CLK line of dp_and2 (met1, y 1.39 to 1.67) with the stub that leaves it
# downwards at x 0.60 to 0.93, to y 0.89.
proc checks_case::junction {} {
    return [list [checks_case::box 0 1.39 7.82 1.67] [checks_case::box 0.60 0.89 0.93 1.39]]
}

proc checks_case::span_um {set rect across} {
    return [lmap value [bola::checks::span $set $rect $across] {expr {$value / 10000.0}}]
}

test checks-span-branch {a label square over the stub's junction gives the line's width} -body {
    checks_case::span_um [checks_case::junction] [checks_case::box 0.60 1.39 0.93 1.67] y
} -result {1.39 1.67}

test checks-span-branch-narrow-label {a label narrower than the stub at the junction gives the line's width} -body {
    checks_case::span_um [checks_case::junction] [checks_case::box 0.70 1.39 0.83 1.67] y
} -result {1.39 1.67}

test checks-span-branch-away {the same label 1 um away from the stub gives the line's width} -body {
    checks_case::span_um [checks_case::junction] [checks_case::box 1.60 1.39 1.93 1.67] y
} -result {1.39 1.67}

test checks-span-branch-label-on-stub {a label on the stub below the line gives the stub's width} -body {
    checks_case::span_um [checks_case::junction] [checks_case::box 0.60 1.00 0.93 1.30] x
} -result {0.6 0.93}

# A 0.28 um pad on a 0.14 um wire, centred and flush with the wire's top
test checks-span-small-label-on-pad {a 0.17 um label inside a pad on a thinner wire gives the pad's width} -body {
    set set [list [checks_case::box 0 1.00 2 1.14] [checks_case::box 1 0.93 1.28 1.21]]
    checks_case::span_um $set [checks_case::box 1.055 0.985 1.225 1.155] y
} -result {0.93 1.21}

test checks-span-flush-pad {a label on a pad flush with the wire's top gives the pad's width} -body {
    set set [list [checks_case::box 0 1.07 2 1.21] [checks_case::box 1 0.93 1.28 1.21]]
    checks_case::span_um $set [checks_case::box 1.055 0.985 1.225 1.155] y
} -result {0.93 1.21}

test checks-span-landing {a landing under part of the label does not widen the wire} -body {
    set set [list [checks_case::box 0 1.39 7.82 1.67] [checks_case::box 1.5 1.30 1.76 1.76]]
    checks_case::span_um $set [checks_case::box 1.4 1.39 1.9 1.67] y
} -result {1.39 1.67}

test checks-span-hole {a label whose centre line is on no covering metal has no width} -body {
    set set [list [checks_case::box 0 1.39 7.82 1.50] [checks_case::box 0 1.56 7.82 1.67]]
    checks_case::span_um $set [checks_case::box 1 1.39 2 1.67] y
} -result {}

# PATHS IN A PORT

proc checks_case::path {layer points args} {
    set shape [dict create layer $layer kind path line 0 points [lmap value $points {u $value}] \
        rects {} slanted 0 problem ""]
    if {[llength $args]} {
        dict set shape width [u [lindex $args 0]]
        lassign [bola::rects::path [dict get $shape points] [dict get $shape width]] rects problem
        dict set shape rects $rects
    }
    return $shape
}

test checks-path-layer-width {a PATH without WIDTH takes met1's 0.14 um from the technology LEF} -body {
    lindex [bola::checks::pin_shapes [checks_case::pin A [checks_case::path met1 {1 1 2 1}]] $checks_case::tech] 0 0 1
} -result {{9300 9300 20700 10700}}

test checks-path-own-width {a PATH with its own WIDTH keeps it} -body {
    lindex [bola::checks::pin_shapes [checks_case::pin A [checks_case::path met1 {1 1 2 1} 0.28]] $checks_case::tech] 0 0 1
} -result {{8600 8600 21400 11400}}

test checks-path-no-width {a PATH on a layer without WIDTH in the technology LEF is not judged} -body {
    lindex [bola::checks::pin_shapes [checks_case::pin A [checks_case::path nwell {1 1 2 1}]] $checks_case::tech] 1 0 1
} -result {PATH has no WIDTH and the technology LEF gives nwell none}

test checks-path-slanted {a PATH with a slanted segment is not judged} -body {
    lindex [bola::checks::pin_shapes [checks_case::pin A [checks_case::path met1 {1 1 2 2}]] $checks_case::tech] 1 0 1
} -result {path with a slanted segment}

# The kit's a2111o_1 D1: an L of li1 whose foot (x 1.29 to 1.72) holds the
# label and whose bar (x 1.515 to 1.72) rises from it. The PIN is the whole
# L, and both are measured on the bar, which the label lies under.
test checks-pins-label-in-foot {a label in the foot of an L under its bar is measured alike on metal and PIN} -body {
    set rects [list [checks_case::box 1.515 1.29 1.72 2.465] [checks_case::box 1.29 1.05 1.72 1.29]]
    set layout [checks_case::layout [list [checks_case::label D1 locali li1 1.525 1.105 1.695 1.275]] \
        [dict create D1 [dict create li1 $rects]]]
    checks_case::run pins [checks_case::macro pins [dict create D1 [checks_case::pin D1 \
        [checks_case::shape li1 1.515 1.29 1.72 2.465] [checks_case::shape li1 1.29 1.05 1.72 1.29]]]] $layout
} -result {{pins D1/li1 {PIN reaches 0.315175 um² past the port labels of D1 on li1}}}

test checks-pins-label-in-foot-narrow {the same L with a PIN bar 0.005 um narrower is reported} -body {
    set rects [list [checks_case::box 1.515 1.29 1.72 2.465] [checks_case::box 1.29 1.05 1.72 1.29]]
    set layout [checks_case::layout [list [checks_case::label D1 locali li1 1.525 1.105 1.695 1.275]] \
        [dict create D1 [dict create li1 $rects]]]
    lsearch -all -inline -glob [checks_case::run pins [checks_case::macro pins [dict create D1 [checks_case::pin D1 \
        [checks_case::shape li1 1.52 1.29 1.72 2.465] [checks_case::shape li1 1.29 1.05 1.72 1.29]]]] $layout] "*across*"
} -result {{pins D1/li1 {PIN is 0.2 um across the wire at the label, the drawn wire 0.205 um}}}
