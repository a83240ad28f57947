package require tcltest
namespace import tcltest::*

namespace eval bola {}
source [file join $::root bola rects.tcl]
source [file join $::root bola gds.tcl]

namespace eval gds_case {
    variable work [file join $::root build tests gds]
    variable met2 {met2 {69 20}}
    variable types {
        HEADER 0x00 BGNLIB 0x01 LIBNAME 0x02 UNITS 0x03 ENDLIB 0x04 BGNSTR 0x05
        STRNAME 0x06 ENDSTR 0x07 BOUNDARY 0x08 PATH 0x09 SREF 0x0a AREF 0x0b
        TEXT 0x0c LAYER 0x0d DATATYPE 0x0e WIDTH 0x0f XY 0x10 ENDEL 0x11
        SNAME 0x12 COLROW 0x13 TEXTTYPE 0x16 STRING 0x19 STRANS 0x1a MAG 0x1b
        ANGLE 0x1c PATHTYPE 0x21 BOX 0x2d BOXTYPE 0x2e
    }
    file delete -force $work
    file mkdir $work
}

# GDS WRITER

proc gds_case::record {name datatype {body ""}} {
    variable types
    set head [expr {[dict get $types $name] << 8 | $datatype}]
    return [binary format SSa* [expr {[string length $body] + 4}] $head $body]
}

proc gds_case::int2 {name args} {
    return [record $name 2 [binary format S* $args]]
}

proc gds_case::int4 {name args} {
    return [record $name 3 [binary format I* $args]]
}

proc gds_case::ascii {name text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return [record $name 6 $text]
}

# Excess-64 base-16 real, rounded to the nearest mantissa
proc gds_case::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs(double($value))}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {round($value * 2.0 ** 56)}]
    if {$mantissa >= 2 ** 56} {
        set mantissa [expr {$mantissa / 16}]
        incr exponent
    }
    return [binary format c [expr {$sign | $exponent}]][string range [binary format W $mantissa] 1 end]
}

proc gds_case::library {unit structures} {
    return [join [list [int2 HEADER 600] [int2 BGNLIB {*}[lrepeat 12 0]] [ascii LIBNAME cases] \
        [record UNITS 5 [real8 [expr {$unit / 1e-6}]][real8 $unit]] {*}$structures [record ENDLIB 0]] ""]
}

proc gds_case::structure {name args} {
    return [join [list [int2 BGNSTR {*}[lrepeat 12 0]] [ascii STRNAME $name] {*}$args [record ENDSTR 0]] ""]
}

# Points are given open, and the closing point is added here.
proc gds_case::boundary {layer datatype points} {
    return [join [list [record BOUNDARY 0] [int2 LAYER $layer] [int2 DATATYPE $datatype] \
        [int4 XY {*}$points {*}[lrange $points 0 1]] [record ENDEL 0]] ""]
}

proc gds_case::box {layer boxtype points} {
    return [join [list [record BOX 0] [int2 LAYER $layer] [int2 BOXTYPE $boxtype] \
        [int4 XY {*}$points {*}[lrange $points 0 1]] [record ENDEL 0]] ""]
}

proc gds_case::path {layer datatype type width points} {
    return [join [list [record PATH 0] [int2 LAYER $layer] [int2 DATATYPE $datatype] \
        [int2 PATHTYPE $type] [int4 WIDTH $width] [int4 XY {*}$points] [record ENDEL 0]] ""]
}

proc gds_case::text {layer type x y string} {
    return [join [list [record TEXT 0] [int2 LAYER $layer] [int2 TEXTTYPE $type] \
        [int4 XY $x $y] [ascii STRING $string] [record ENDEL 0]] ""]
}

# Placement options: -reflect 0/1, -angle DEGREES, -mag FACTOR
proc gds_case::placement {options} {
    set options [dict merge {-reflect 0 -angle "" -mag ""} $options]
    set result [record STRANS 1 [binary format S [expr {[dict get $options -reflect] ? 0x8000 : 0}]]]
    if {[dict get $options -mag] ne ""} {
        append result [record MAG 5 [real8 [dict get $options -mag]]]
    }
    if {[dict get $options -angle] ne ""} {
        append result [record ANGLE 5 [real8 [dict get $options -angle]]]
    }
    return $result
}

proc gds_case::sref {name x y args} {
    return [join [list [record SREF 0] [ascii SNAME $name] [placement $args] \
        [int4 XY $x $y] [record ENDEL 0]] ""]
}

proc gds_case::aref {name columns rows points args} {
    return [join [list [record AREF 0] [ascii SNAME $name] [placement $args] \
        [int2 COLROW $columns $rows] [int4 XY {*}$points] [record ENDEL 0]] ""]
}

proc gds_case::write {name bytes} {
    variable work
    set file [file join $work $name.gds]
    set channel [open $file wb]
    puts -nonewline $channel $bytes
    close $channel
    return $file
}

# Writes a library of 1 nm database units and returns its path
proc gds_case::gds {name args} {
    return [write $name [library 1e-9 $args]]
}

# READING

proc gds_case::ordered {rects} {
    return [lsort -integer -index 1 [lsort -integer -index 0 $rects]]
}

# The met2 rects of CELL, ordered by bottom edge and then left edge
proc gds_case::met2 {file cell} {
    variable met2
    return [ordered [dict get [bola::gds::drawn $file $cell $met2] shapes met2]]
}

proc gds_case::unjudged {file cell} {
    variable met2
    set result [bola::gds::drawn $file $cell $met2]
    set texts [lmap item [dict get $result unjudged] {dict get $item text}]
    return [list $texts [dict get $result shapes met2]]
}

# The test leaf holds one met2 rect of 10 x 40 nm at (10, 20) nm.
proc gds_case::placed {name args} {
    set file [gds $name \
        [structure leaf [boundary 69 20 {10 20 30 20 30 60 10 60}]] \
        [structure top [sref leaf 1000 2000 {*}$args]]]
    return [met2 $file top]
}

# SHAPES

test gds-boundary-rect {a rectangle boundary comes back in 0.1 nm} -body {
    gds_case::met2 [gds_case::gds rect [gds_case::structure top [gds_case::boundary 69 20 {-50 0 100 0 100 40 -50 40}]]] top
} -result {{-500 0 1000 400}}

test gds-boundary-l {an L-shaped boundary is cut into two rects of the same area} -body {
    set file [gds_case::gds l [gds_case::structure top [gds_case::boundary 69 20 {0 0 300 0 300 100 100 100 100 200 0 200}]]]
    set rects [gds_case::met2 $file top]
    list $rects [bola::rects::area $rects]
} -result {{{0 0 3000 1000} {0 1000 1000 2000}} 4000000}

test gds-boundary-ring {a polygon with a hole through a slit loses the hole} -body {
    set points {0 0 300 0 300 300 0 300 0 100 100 100 100 200 200 200 200 100 0 100}
    bola::rects::area [gds_case::met2 [gds_case::gds ring [gds_case::structure top [gds_case::boundary 69 20 $points]]] top]
} -result [expr {(3000 * 3000) - (1000 * 1000)}]

test gds-box {a BOX element is read as a boundary of its BOXTYPE} -body {
    gds_case::met2 [gds_case::gds box [gds_case::structure top [gds_case::box 69 20 {0 0 20 0 20 30 0 30}]]] top
} -result {{0 0 200 300}}

test gds-path-flush {a flush path with a bend fills the outer corner and ends at its points} -body {
    gds_case::met2 [gds_case::gds flush [gds_case::structure top [gds_case::path 69 20 0 20 {0 0 100 0 100 80}]]] top
} -result {{0 -100 1100 100} {900 -100 1100 800}}

test gds-path-extended {a PATHTYPE 2 path with a bend runs half its width past both ends} -body {
    gds_case::met2 [gds_case::gds extended [gds_case::structure top [gds_case::path 69 20 2 20 {0 0 100 0 100 80}]]] top
} -result {{-100 -100 1100 100} {900 -100 1100 900}}

test gds-path-odd {a path of odd width in 0.1 nm database units is an input error} -body {
    set file [gds_case::write odd [gds_case::library 1e-10 \
        [list [gds_case::structure top [gds_case::path 69 20 0 5 {0 0 100 0}]]]]]
    bola::gds::drawn $file top $gds_case::met2
} -returnCodes error -errorCode {BOLA INPUT} \
  -result "gds: [file join $gds_case::work odd.gds]: top 69/20: path width of 0.0005 um is an odd number of 0.1 nm"

test gds-pin-purpose {a met2 pin shape (69/16) is not drawn met2 (69/20)} -body {
    set file [gds_case::gds pin [gds_case::structure top \
        [gds_case::boundary 69 16 {0 0 50 0 50 50 0 50}] \
        [gds_case::boundary 69 20 {100 0 150 0 150 50 100 50}] \
        [gds_case::text 69 20 10 10 A]]]
    bola::gds::drawn $file top {met2 {69 20} met1 {68 20}}
} -result {shapes {met2 {{1000 0 1500 500}} met1 {}} unjudged {} boundary {} labels {}}

# UNITS

test gds-units-half-nm {0.5 nm database units scale by 5} -body {
    set file [gds_case::write half [gds_case::library 5e-10 \
        [list [gds_case::structure top [gds_case::boundary 69 20 {1 0 7 0 7 3 1 3}]]]]]
    gds_case::met2 $file top
} -result {{5 0 35 15}}

test gds-units-rounding {a coordinate that would need rounding to 0.1 nm is an input error} -body {
    set file [gds_case::write rounding [gds_case::library 3e-11 \
        [list [gds_case::structure top [gds_case::boundary 69 20 {0 0 10 0 10 5 0 5}]]]]]
    bola::gds::drawn $file top $gds_case::met2
} -returnCodes error -errorCode {BOLA INPUT} \
  -result "gds: [file join $gds_case::work rounding.gds]: top: coordinate 5 is not a whole number of 0.1 nm"

# PLACEMENT
# The leaf rect {100 200 300 600} placed at (10000, 20000). Reflection about
# x comes first, then the rotation.

test gds-sref-r0 {a plain SREF moves the leaf} -body {
    gds_case::placed r0
} -result {{10100 20200 10300 20600}}

test gds-sref-r90 {ANGLE 90 takes (x, y) to (-y, x)} -body {
    gds_case::placed r90 -angle 90
} -result {{9400 20100 9800 20300}}

test gds-sref-r180 {ANGLE 180 takes (x, y) to (-x, -y)} -body {
    gds_case::placed r180 -angle 180
} -result {{9700 19400 9900 19800}}

test gds-sref-r270 {ANGLE 270 takes (x, y) to (y, -x), so the leaf lands right of and below the origin} -body {
    gds_case::placed r270 -angle 270
} -result {{10200 19700 10600 19900}}

test gds-sref-m0 {reflection alone takes (x, y) to (x, -y)} -body {
    gds_case::placed m0 -reflect 1
} -result {{10100 19400 10300 19800}}

test gds-sref-m90 {reflection then ANGLE 90 takes (x, y) to (y, x)} -body {
    gds_case::placed m90 -reflect 1 -angle 90
} -result {{10200 20100 10600 20300}}

test gds-sref-m180 {reflection then ANGLE 180 takes (x, y) to (-x, y)} -body {
    gds_case::placed m180 -reflect 1 -angle 180
} -result {{9700 20200 9900 20600}}

test gds-sref-m270 {reflection then ANGLE 270 takes (x, y) to (-y, -x)} -body {
    gds_case::placed m270 -reflect 1 -angle 270
} -result {{9400 19700 9800 19900}}

test gds-aref {an AREF of 2 columns and 3 rows places six leaves} -body {
    set file [gds_case::gds aref \
        [gds_case::structure leaf [gds_case::boundary 69 20 {0 0 10 0 10 10 0 10}]] \
        [gds_case::structure top [gds_case::aref leaf 2 3 {100 200 200 200 100 320}]]]
    gds_case::met2 $file top
} -result {{1000 2000 1100 2100} {1500 2000 1600 2100} {1000 2400 1100 2500} {1500 2400 1600 2500} {1000 2800 1100 2900} {1500 2800 1600 2900}}

test gds-aref-rotated {ANGLE 90 turns each leaf of an AREF but not its pitch} -body {
    set file [gds_case::gds aref_rotated \
        [gds_case::structure leaf [gds_case::boundary 69 20 {0 0 10 0 10 20 0 20}]] \
        [gds_case::structure top [gds_case::aref leaf 2 1 {0 0 200 0 0 50} -angle 90]]]
    gds_case::met2 $file top
} -result {{-200 0 0 100} {800 0 1000 100}}

test gds-hierarchy {a leaf placed in a cell that is placed at ANGLE 90 lands in top's coordinates} -body {
    set file [gds_case::gds hierarchy \
        [gds_case::structure leaf [gds_case::boundary 69 20 {0 0 10 0 10 20 0 20}]] \
        [gds_case::structure middle [gds_case::sref leaf 100 0] [gds_case::boundary 69 20 {0 0 5 0 5 5 0 5}]] \
        [gds_case::structure top [gds_case::sref middle 1000 0 -angle 90]]]
    gds_case::met2 $file top
} -result {{9950 0 10000 50} {9800 1000 10000 1100}}

# NOT JUDGED

test gds-unjudged-slanted {a 45-degree polygon is not judged} -body {
    gds_case::unjudged [gds_case::gds slanted [gds_case::structure top [gds_case::boundary 69 20 {0 0 100 0 100 100}]]] top
} -result {{{top 69/20: polygon with a slanted edge at (0, 0)}} {}}

test gds-unjudged-round {a path with round ends is not judged} -body {
    gds_case::unjudged [gds_case::gds round [gds_case::structure top [gds_case::path 69 20 1 20 {0 0 100 0}]]] top
} -result {{{top 69/20: path with round ends (PATHTYPE 1) at (0, 0)}} {}}

test gds-unjudged-angle {a leaf placed at ANGLE 45 is not judged} -body {
    set file [gds_case::gds angle \
        [gds_case::structure leaf [gds_case::boundary 69 20 {0 0 10 0 10 10 0 10}]] \
        [gds_case::structure top [gds_case::sref leaf 100 200 -angle 45]]]
    gds_case::unjudged $file top
} -result {{{top 69/20: leaf placed at (0.1, 0.2) with ANGLE 45}} {}}

test gds-unjudged-mag {a leaf placed with MAG 2 is not judged} -body {
    set file [gds_case::gds mag \
        [gds_case::structure leaf [gds_case::boundary 69 20 {0 0 10 0 10 10 0 10}]] \
        [gds_case::structure top [gds_case::sref leaf 100 200 -mag 2]]]
    gds_case::unjudged $file top
} -result {{{top 69/20: leaf placed at (0.1, 0.2) with MAG 2}} {}}

test gds-unjudged-counted {a slanted polygon in a leaf placed three times is listed once, counted three times, at its first place} -body {
    set file [gds_case::gds counted \
        [gds_case::structure leaf [gds_case::boundary 69 20 {0 0 100 0 100 100}]] \
        [gds_case::structure top [gds_case::sref leaf 1000 2000] [gds_case::sref leaf 3000 2000] \
            [gds_case::sref leaf 0 0 -angle 90]]]
    set item [lindex [dict get [bola::gds::drawn $file top $gds_case::met2] unjudged] 0]
    list [dict get $item text] [dict get $item count] [dict get $item point] [dict get $item layer]
} -result {{leaf 69/20: polygon with a slanted edge at (0, 0)} 3 {10000 20000} met2}

test gds-boundary-own {the prBoundary (235/4) of the cell read is its boundary, and a leaf's is not} -body {
    set file [gds_case::gds bounded \
        [gds_case::structure leaf [gds_case::boundary 235 4 {0 0 9000 0 9000 9000 0 9000}]] \
        [gds_case::structure top [gds_case::boundary 235 4 {0 0 782 0 782 272 0 272}] [gds_case::sref leaf 0 0]]]
    list [dict get [bola::gds::drawn $file top $gds_case::met2] boundary] \
        [dict get [bola::gds::drawn $file leaf $gds_case::met2] boundary]
} -result {{0 0 7820 2720} {0 0 90000 90000}}

test gds-unjudged-other-layer {a slanted polygon on a layer that was not asked for is not listed} -body {
    gds_case::unjudged [gds_case::gds other [gds_case::structure top [gds_case::boundary 68 20 {0 0 100 0 100 100}]]] top
} -result {{} {}}

# PORT TEXTS
# The units are 1 nm, so a coordinate of 10 reads as 100 in 0.1 nm.

proc gds_case::ports {file cell} {
    return [lmap label [dict get [bola::gds::drawn $file $cell $gds_case::met2 $gds_case::port_texts] labels] {
        list [dict get $label text] [dict get $label layer] [dict get $label rect]
    }]
}

namespace eval gds_case {
    variable port_texts {69/5 {met2 69/16 0} 69/16 {met2 69/16 0} 64/5 {nwell 64/16 1}}
}

test gds-port-text-on-pin {a label text over a pin shape takes the pin shape} -body {
    gds_case::ports [gds_case::gds port_pin [gds_case::structure top \
        [gds_case::boundary 69 20 {0 0 50 0 50 50 0 50}] \
        [gds_case::boundary 69 16 {0 0 50 0 50 50 0 50}] \
        [gds_case::boundary 69 16 {100 0 150 0 150 50 100 50}] \
        [gds_case::text 69 5 10 10 A]]] top
} -result {{A met2 {0 0 500 500}}}

test gds-port-text-no-pin {a label text with no pin shape under it is a point port} -body {
    gds_case::ports [gds_case::gds port_point [gds_case::structure top \
        [gds_case::boundary 69 20 {0 0 50 0 50 50 0 50}] \
        [gds_case::text 69 5 10 20 A]]] top
} -result {{A met2 {100 200 100 200}}}

test gds-port-text-pin-purpose {a text on the pin purpose is a port as well} -body {
    gds_case::ports [gds_case::gds port_on_pin [gds_case::structure top \
        [gds_case::boundary 69 16 {0 0 50 0 50 50 0 50}] \
        [gds_case::text 69 16 10 10 A]]] top
} -result {{A met2 {0 0 500 500}}}

test gds-port-text-well {a well text is a port on a well pin shape and none without} -body {
    gds_case::ports [gds_case::gds port_well [gds_case::structure top \
        [gds_case::boundary 64 16 {0 0 50 0 50 50 0 50}] \
        [gds_case::text 64 5 10 10 VPB] [gds_case::text 64 5 100 100 VNB]]] top
} -result {{VPB nwell {0 0 500 500}}}

test gds-port-text-other {texts on other layers and purposes, and of subcells, are no ports} -body {
    gds_case::ports [gds_case::gds port_other [gds_case::structure leaf [gds_case::text 69 5 10 10 B]] \
        [gds_case::structure top [gds_case::text 83 44 10 10 top] [gds_case::text 69 20 10 10 C] \
        [gds_case::sref leaf 0 0]]] top
} -result {}

test gds-port-text-twice {the same text twice on one pin shape is one port} -body {
    gds_case::ports [gds_case::gds port_twice [gds_case::structure top \
        [gds_case::boundary 69 16 {0 0 50 0 50 50 0 50}] \
        [gds_case::text 69 5 10 10 A] [gds_case::text 69 5 20 20 A]]] top
} -result {{A met2 {0 0 500 500}}}

# BAD INPUT

test gds-empty-file {an empty file is named as empty} -body {
    bola::gds::drawn [gds_case::write empty ""] top $gds_case::met2
} -returnCodes error -errorCode {BOLA INPUT} -result "gds: [file join $gds_case::work empty.gds]: the file is empty"

test gds-missing-file {a missing file is named} -body {
    bola::gds::drawn [file join $gds_case::work nothing.gds] top $gds_case::met2
} -returnCodes error -errorCode {BOLA INPUT} -result "gds: [file join $gds_case::work nothing.gds]: no such file"

test gds-text-file {a text file is not taken for GDS} -body {
    bola::gds::drawn [gds_case::write text "MACRO dp_and2\nEND dp_and2\n"] top $gds_case::met2
} -returnCodes error -errorCode {BOLA INPUT} \
  -result "gds: [file join $gds_case::work text.gds]: not a GDS stream (it does not begin with a HEADER record)"

test gds-cut-short {a GDS cut in the middle of a record is named with the record's offset} -body {
    set bytes [gds_case::library 1e-9 [list [gds_case::structure top [gds_case::boundary 69 20 {0 0 10 0 10 10 0 10}]]]]
    # HEADER 6, BGNLIB 28, LIBNAME 10, UNITS 20, BGNSTR 28, STRNAME 8, BOUNDARY 4,
    # LAYER 6, DATATYPE 6, then XY at byte 116, cut after 10 of its 44 bytes
    bola::gds::drawn [gds_case::write cut [string range $bytes 0 125]] top $gds_case::met2
} -returnCodes error -errorCode {BOLA INPUT} \
  -result "gds: [file join $gds_case::work cut.gds]: record at byte 116 is cut short"

test gds-no-cell {a cell that the file does not hold is named} -body {
    bola::gds::drawn [gds_case::gds kit [gds_case::structure top]] nokit $gds_case::met2
} -returnCodes error -errorCode {BOLA INPUT} \
  -result "gds: [file join $gds_case::work kit.gds]: cell nokit is not in the file"

test gds-missing-structure {an SREF to a structure that is not in the file is named} -body {
    bola::gds::drawn [gds_case::gds orphan [gds_case::structure top [gds_case::sref gone 0 0]]] top $gds_case::met2
} -returnCodes error -errorCode {BOLA INPUT} \
  -result "gds: [file join $gds_case::work orphan.gds]: top places gone, which is not in the file"

test gds-cycle {a reference cycle is named} -body {
    set file [gds_case::gds cycle [gds_case::structure a [gds_case::sref b 0 0]] [gds_case::structure b [gds_case::sref a 0 0]]]
    bola::gds::drawn $file a $gds_case::met2
} -returnCodes error -errorCode {BOLA INPUT} \
  -result "gds: [file join $gds_case::work cycle.gds]: reference cycle a -> b -> a"

# SPEED

test gds-speed {a GDS of about 1 MB is read in under 2 s} -body {
    set rects {}
    for {set i 0} {$i < 16000} {incr i} {
        set x [expr {($i % 100) * 400}]
        set y [expr {($i / 100) * 400}]
        lappend rects [gds_case::boundary 69 20 [list $x $y [expr {$x + 300}] $y \
            [expr {$x + 300}] [expr {$y + 300}] $x [expr {$y + 300}]]]
    }
    set file [gds_case::gds speed [gds_case::structure leaf {*}$rects] \
        [gds_case::structure top [gds_case::sref leaf 0 0] [gds_case::sref leaf 0 100000 -angle 90]]]
    set microseconds [lindex [time {set result [bola::gds::drawn $file top $gds_case::met2]}] 0]
    list [expr {[file size $file] > 1000000}] [llength [dict get $result shapes met2]] \
        [expr {$microseconds < 2000000 ? "fast" : "$microseconds us"}]
} -result {1 32000 fast}

# KLAYOUT CROSS-CHECK
# Our rects go to KLayout as a region, which gives the merged area of its own
# flattened layer and the area of the XOR of the two. A wrong scale changes
# the area, and a wrong transform leaves an XOR.

namespace eval gds_case {
    variable compared
    array set compared {}
    variable layers {li1 {67 20} met1 {68 20} met2 {69 20}}
    variable script {
import sys
import klayout.db as db

gds, cell, ours_file = sys.argv[1:4]
layout = db.Layout()
layout.read(gds)
top = layout.cell(cell)
factor = round(layout.dbu * 10000)
assert abs(layout.dbu * 10000 - factor) < 1e-9
for line in open(ours_file):
    name, layer, datatype, *values = line.split()
    index = layout.find_layer(int(layer), int(datatype))
    theirs = db.Region() if index is None or index < 0 else db.Region(top.begin_shapes_rec(index))
    theirs.merge()
    ours = db.Region()
    values = [int(value) for value in values]
    for i in range(0, len(values), 4):
        assert all(value % factor == 0 for value in values[i:i + 4])
        ours.insert(db.Box(*[value // factor for value in values[i:i + 4]]))
    print(name, theirs.area() * factor * factor, (theirs ^ ours).area() * factor * factor)
}
}

proc gds_case::python {} {
    foreach name {PYTHON PYTHON_EXE} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            return $::env($name)
        }
    }
    return python3
}

# Returns {difference xor theirs} for one layer of an array, in (0.1 nm)²
proc gds_case::compare {cell layer} {
    variable work
    variable compared
    variable layers
    variable script
    if {![info exists compared($cell)]} {
        set gds [file join $::root build gds $cell.gds]
        set shapes [dict get [bola::gds::drawn $gds $cell $layers] shapes]
        set ours [file join $work $cell.rects]
        set channel [open $ours w]
        dict for {name pair} $layers {
            puts $channel [concat $name $pair {*}[dict get $shapes $name]]
        }
        close $channel
        set results {}
        foreach line [split [exec [python] - $gds $cell $ours << $script] \n] {
            lassign $line name theirs xor
            dict set results $name [list $theirs $xor [bola::rects::area [dict get $shapes $name]]]
        }
        set compared($cell) $results
    }
    lassign [dict get $compared($cell) $layer] theirs xor ours
    return [list [expr {$ours - $theirs}] $xor [expr {$theirs > 0}]]
}

test gds-klayout-x3-li1 {dp_and2_x3 li1 agrees with KLayout} -body {
    gds_case::compare dp_and2_x3 li1
} -result {0 0 1}

test gds-klayout-x3-met1 {dp_and2_x3 met1 agrees with KLayout} -body {
    gds_case::compare dp_and2_x3 met1
} -result {0 0 1}

test gds-klayout-x3-met2 {dp_and2_x3 met2 agrees with KLayout} -body {
    gds_case::compare dp_and2_x3 met2
} -result {0 0 1}

test gds-klayout-rows-li1 {dp_rows_vdd li1, with its mirrored row, agrees with KLayout} -body {
    gds_case::compare dp_rows_vdd li1
} -result {0 0 1}

test gds-klayout-rows-met1 {dp_rows_vdd met1 agrees with KLayout} -body {
    gds_case::compare dp_rows_vdd met1
} -result {0 0 1}

test gds-klayout-rows-met2 {dp_rows_vdd met2 agrees with KLayout} -body {
    gds_case::compare dp_rows_vdd met2
} -result {0 0 1}
