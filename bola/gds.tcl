namespace eval bola::gds {
    variable path ""                ;# file being read
    variable numerator 1            ;# 0.1 nm per database unit, as a fraction
    variable denominator 1
    variable structures {}          ;# name -> shapes, unjudged and refs of its own
    variable placed                 ;# layer/datatype -> rects placed in the cell read
    variable held                   ;# name -> layer/datatype pairs below it
    variable unjudged {}            ;# text -> pair, first point and count

    # Record names by type number
    variable records {
        HEADER BGNLIB LIBNAME UNITS ENDLIB BGNSTR STRNAME ENDSTR
        BOUNDARY PATH SREF AREF TEXT LAYER DATATYPE WIDTH
        XY ENDEL SNAME COLROW TEXTNODE NODE TEXTTYPE PRESENTATION
        SPACER STRING STRANS MAG ANGLE UINTEGER USTRING REFLIBS
        FONTS PATHTYPE GENERATIONS ATTRTABLE STYPTABLE STRTYPE ELFLAGS ELKEY
        LINKTYPE LINKKEYS NODETYPE PROPATTR PROPVALUE BOX BOXTYPE PLEX
        BGNEXTN ENDEXTN
    }

    # Rotations by 0, 90, 180 and 270 degrees as {a b c d}, for
    # x' = a x + b y and y' = c x + d y
    variable rotations {{1 0 0 1} {0 -1 1 0} {-1 0 0 -1} {0 1 -1 0}}
}

# ERRORS

proc bola::gds::fail {message} {
    variable path
    return -code error -errorcode {BOLA INPUT} "gds: $path: $message"
}

proc bola::gds::position {points} {
    return "([bola::rects::to_microns [lindex $points 0]], [bola::rects::to_microns [lindex $points 1]])"
}

# NUMBERS

# Excess-64 base-16 real: sign bit, 7-bit exponent, 56-bit mantissa
proc bola::gds::real8 {data at} {
    binary scan $data @${at}Wu word
    set exponent [expr {($word >> 56) & 0x7f}]
    set mantissa [expr {$word & 0xffffffffffffff}]
    set value [expr {$mantissa * pow(16.0, $exponent - 64) / 72057594037927936.0}]
    return [expr {$word >> 63 ? -$value : $value}]
}

# The database unit over 0.1 nm, as the fraction with the smallest
# denominator up to 1000 that lies within 1e-9 relative of it. Real8 cannot
# hold 1e-9 exactly, so the ratio read is never quite 10, and snapping it here
# keeps every later step in integers.
proc bola::gds::units {unit} {
    variable numerator
    variable denominator
    set ratio [expr {$unit / 1e-10}]
    if {$ratio > 0} {
        for {set below 1} {$below <= 1000} {incr below} {
            set exact [expr {$ratio * $below}]
            set above [expr {round($exact)}]
            if {$above > 0 && abs($above - $exact) <= 1e-9 * $exact} {
                set numerator $above
                set denominator $below
                return
            }
        }
    }
    fail "database unit of [format %g $unit] m is no simple fraction of 0.1 nm"
}

# Database units in 0.1 nm
proc bola::gds::scaled {value cell} {
    variable numerator
    variable denominator
    if {$value * $numerator % $denominator} {
        fail "$cell: length $value is not a whole number of 0.1 nm"
    }
    return [expr {$value * $numerator / $denominator}]
}

proc bola::gds::coordinates {data at count cell} {
    variable numerator
    variable denominator
    binary scan $data @${at}I$count values
    if {$denominator == 1} {
        return [lmap value $values {expr {$value * $numerator}}]
    }
    return [lmap value $values {
        if {$value * $numerator % $denominator} {
            fail "$cell: coordinate $value is not a whole number of 0.1 nm"
        }
        expr {$value * $numerator / $denominator}
    }]
}

# PATHS

# Each Manhattan segment becomes a rect of the path's width. A segment is
# extended by half the width at every bend, which fills the outer corner,
# and at the two ends only for PATHTYPE 2.
proc bola::gds::path {points width type cell pair} {
    switch -- $type {
        0 - 2 {}
        1 {return {{} {path with round ends (PATHTYPE 1)}}}
        4 {return {{} {path with custom ends (PATHTYPE 4)}}}
        default {return [list {} "path of PATHTYPE $type"]}
    }
    set width [expr {abs($width)}]
    if {$width == 0} {
        return {{} {}}
    }
    if {$width % 2} {
        fail "$cell $pair: path width of [bola::rects::to_microns $width] um is an odd number of 0.1 nm"
    }
    set half [expr {$width / 2}]
    set end [expr {$type == 2 ? $half : 0}]

    set corners {}
    foreach {x y} $points {
        if {[llength $corners] && [lrange $corners end-1 end] eq [list $x $y]} {
            continue
        }
        lappend corners $x $y
    }
    if {[llength $corners] < 4} {
        return {{} {path of a single point}}
    }

    set rects {}
    set last [expr {[llength $corners] - 4}]
    for {set i 0} {$i <= $last} {incr i 2} {
        lassign [lrange $corners $i $i+3] x1 y1 x2 y2
        set before [expr {$i == 0 ? $end : $half}]
        set after [expr {$i == $last ? $end : $half}]
        if {$y1 == $y2} {
            if {$x1 < $x2} {
                lappend rects [list [expr {$x1 - $before}] [expr {$y1 - $half}] \
                    [expr {$x2 + $after}] [expr {$y1 + $half}]]
            } else {
                lappend rects [list [expr {$x2 - $after}] [expr {$y1 - $half}] \
                    [expr {$x1 + $before}] [expr {$y1 + $half}]]
            }
        } elseif {$x1 == $x2} {
            if {$y1 < $y2} {
                lappend rects [list [expr {$x1 - $half}] [expr {$y1 - $before}] \
                    [expr {$x1 + $half}] [expr {$y2 + $after}]]
            } else {
                lappend rects [list [expr {$x1 - $half}] [expr {$y2 - $after}] \
                    [expr {$x1 + $half}] [expr {$y1 + $before}]]
            }
        } else {
            return {{} {path with a slanted segment}}
        }
    }
    return [list $rects {}]
}

# REFERENCES

# Returns {child matrix origins problem}. The matrix reflects about x and
# then rotates. PROBLEM names a placement that is not converted.
proc bola::gds::reference {kind child points strans angle magnification columns rows cell} {
    variable rotations

    set problem ""
    set turns [expr {round($angle / 90.0)}]
    if {$strans & 0x0002} {
        set problem "with absolute ANGLE"
    } elseif {$strans & 0x0004} {
        set problem "with absolute MAG"
    } elseif {abs($angle - 90.0 * $turns) > 1e-9} {
        set problem "with ANGLE [format %g $angle]"
    } elseif {abs($magnification - 1.0) > 1e-9} {
        set problem "with MAG [format %g $magnification]"
    }
    lassign [lindex $rotations [expr {$turns % 4}]] a b c d
    if {$strans & 0x8000} {
        set b [expr {-$b}]
        set d [expr {-$d}]
    }

    if {$kind eq "SREF"} {
        if {[llength $points] != 2} {
            fail "$cell: SREF of $child has [expr {[llength $points] / 2}] points"
        }
        return [list $child [list $a $b $c $d] [list $points] $problem]
    }

    if {[llength $points] != 6} {
        fail "$cell: AREF of $child has [expr {[llength $points] / 2}] points"
    }
    if {$columns < 1 || $rows < 1} {
        fail "$cell: AREF of $child has $columns columns and $rows rows"
    }
    lassign $points x0 y0 x1 y1 x2 y2
    set steps [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {$x2 - $x0}] [expr {$y2 - $y0}]]
    lassign $steps cx cy rx ry
    if {$cx % $columns || $cy % $columns || $rx % $rows || $ry % $rows} {
        fail "$cell: AREF of $child has a pitch that is not a whole number of 0.1 nm"
    }
    set cx [expr {$cx / $columns}]
    set cy [expr {$cy / $columns}]
    set rx [expr {$rx / $rows}]
    set ry [expr {$ry / $rows}]
    set origins {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend origins [list [expr {$x0 + $column * $cx + $row * $rx}] \
                [expr {$y0 + $column * $cy + $row * $ry}]]
        }
    }
    return [list $child [list $a $b $c $d] $origins $problem]
}

# RECORDS

# Reads every structure into STRUCTURES, keeping only shapes on the pairs of
# WANTED (layer/datatype -> names) and texts on the pairs of TEXT_PAIRS.
proc bola::gds::parse {data wanted {text_pairs {}}} {
    variable records
    variable structures {}
    variable numerator
    variable denominator

    set size [string length $data]
    if {$size == 0} {
        fail "the file is empty"
    }
    if {$size < 6 || [binary scan $data SuSu length head] != 2 || $length != 6 || $head != 2} {
        fail "not a GDS stream (it does not begin with a HEADER record)"
    }

    set units 0
    set cell ""
    set shapes {}
    set unjudged {}
    set refs {}
    set kind ""
    set ended 0
    set at 0
    while {$at < $size} {
        if {$at + 4 > $size} {
            fail "record at byte $at is cut short"
        }
        binary scan $data @${at}Sucu length type
        if {$length < 4} {
            fail "record at byte $at has a length of $length"
        }
        set next [expr {$at + $length}]
        if {$next > $size} {
            fail "record at byte $at is cut short"
        }
        set body [expr {$at + 4}]
        set count [expr {$length - 4}]

        switch -- [lindex $records $type] {
            UNITS {
                if {$count != 16} {
                    fail "UNITS record at byte $at has $count bytes"
                }
                units [real8 $data [expr {$body + 8}]]
                set units 1
            }
            BGNSTR {
                if {!$units} {
                    fail "no UNITS record before the first structure"
                }
                set cell ""
                set shapes {}
                set unjudged {}
                set refs {}
                set texts {}
            }
            STRNAME {
                binary scan $data @${body}a$count cell
                set cell [string trimright $cell \0]
                if {[dict exists $structures $cell]} {
                    fail "structure $cell is defined twice"
                }
            }
            ENDSTR {
                dict set structures $cell [dict create shapes $shapes unjudged $unjudged refs $refs texts $texts]
                set cell ""
            }
            BOUNDARY - BOX - PATH - SREF - AREF - TEXT - NODE {
                set kind [lindex $records $type]
                array set element {layer 0 datatype 0 pathtype 0 width 0 strans 0
                    angle 0.0 magnification 1.0 columns 1 rows 1 child "" xy 0 values 0 string ""}
            }
            LAYER {
                binary scan $data @${body}Su element(layer)
            }
            DATATYPE - BOXTYPE - TEXTTYPE {
                binary scan $data @${body}Su element(datatype)
            }
            PATHTYPE {
                binary scan $data @${body}S element(pathtype)
            }
            WIDTH {
                binary scan $data @${body}I element(width)
            }
            STRANS {
                binary scan $data @${body}Su element(strans)
            }
            MAG {
                set element(magnification) [real8 $data $body]
            }
            ANGLE {
                set element(angle) [real8 $data $body]
            }
            COLROW {
                binary scan $data @${body}SuSu element(columns) element(rows)
            }
            STRING {
                binary scan $data @${body}a$count element(string)
                set element(string) [string trimright $element(string) \0]
            }
            SNAME {
                binary scan $data @${body}a$count element(child)
                set element(child) [string trimright $element(child) \0]
            }
            XY {
                if {$count % 8} {
                    fail "XY record at byte $at has $count bytes"
                }
                set element(xy) $body
                set element(values) [expr {$count / 4}]
            }
            ENDEL {
                switch -- $kind {
                    BOUNDARY - BOX - PATH {
                        set pair $element(layer)/$element(datatype)
                        if {[dict exists $wanted $pair]} {
                            set points [coordinates $data $element(xy) $element(values) $cell]
                            if {$kind eq "PATH"} {
                                set width [scaled $element(width) $cell]
                                lassign [path $points $width $element(pathtype) $cell $pair] rects problem
                            } else {
                                lassign [bola::rects::polygon $points] rects problem
                            }
                            if {$problem ne ""} {
                                dict set unjudged "$cell $pair: $problem at [position $points]" \
                                    [list $pair {*}[lrange $points 0 1]]
                            } else {
                                dict lappend shapes $pair {*}$rects
                            }
                        }
                    }
                    TEXT {
                        set pair $element(layer)/$element(datatype)
                        if {[dict exists $text_pairs $pair] && $element(values) >= 2} {
                            set point [lrange [coordinates $data $element(xy) 2 $cell] 0 1]
                            lappend texts [list $pair $element(string) {*}$point]
                        }
                    }
                    SREF - AREF {
                        set points [coordinates $data $element(xy) $element(values) $cell]
                        lappend refs [reference $kind $element(child) $points $element(strans) \
                            $element(angle) $element(magnification) $element(columns) $element(rows) $cell]
                    }
                }
                set kind ""
            }
            ENDLIB {
                set ended 1
                break
            }
        }
        set at $next
    }
    if {!$ended} {
        fail "ends before ENDLIB"
    }
}

# FLATTENING

# Pairs that a structure and everything below it hold, shapes and unjudged
# shapes alike
proc bola::gds::holds {name} {
    variable structures
    variable held
    if {[info exists held($name)]} {
        return $held($name)
    }
    set held($name) {}
    set structure [dict get $structures $name]
    set pairs [dict keys [dict get $structure shapes]]
    dict for {text item} [dict get $structure unjudged] {
        lappend pairs [lindex $item 0]
    }
    foreach ref [dict get $structure refs] {
        set child [lindex $ref 0]
        if {[dict exists $structures $child]} {
            lappend pairs {*}[holds $child]
        }
    }
    set held($name) [lsort -unique $pairs]
    return $held($name)
}

# Places structure NAME with the matrix {a b c d} and the offset DX DY into
# the flat shapes, top-down, so that no structure is kept flattened. An
# unjudged shape is counted once for every placement. TRAIL holds the
# structures above it.
proc bola::gds::place {name matrix dx dy trail} {
    variable structures
    variable placed

    if {$name in $trail} {
        set loop [lrange $trail [lsearch -exact $trail $name] end]
        fail "reference cycle [join [linsert $loop end $name] { -> }]"
    }
    set structure [dict get $structures $name]
    lassign $matrix a b c d
    set plain [expr {$matrix eq {1 0 0 1}}]

    dict for {pair rects} [dict get $structure shapes] {
        if {$plain} {
            if {$dx == 0 && $dy == 0} {
                lappend placed($pair) {*}$rects
                continue
            }
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                lappend placed($pair) [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                    [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            }
            continue
        }
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set u1 [expr {$a * $x1 + $b * $y1 + $dx}]
            set v1 [expr {$c * $x1 + $d * $y1 + $dy}]
            set u2 [expr {$a * $x2 + $b * $y2 + $dx}]
            set v2 [expr {$c * $x2 + $d * $y2 + $dy}]
            lappend placed($pair) [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
        }
    }
    dict for {text item} [dict get $structure unjudged] {
        lassign $item pair x y
        count $text $pair [expr {$a * $x + $b * $y + $dx}] [expr {$c * $x + $d * $y + $dy}]
    }

    set trail [linsert $trail end $name]
    foreach ref [dict get $structure refs] {
        lassign $ref child inner origins problem
        if {![dict exists $structures $child]} {
            fail "$name places $child, which is not in the file"
        }
        if {$problem ne ""} {
            lassign [lindex $origins 0] x y
            set at [list [expr {$a * $x + $b * $y + $dx}] [expr {$c * $x + $d * $y + $dy}]]
            foreach pair [holds $child] {
                count "$name $pair: $child placed at [position [lindex $origins 0]] $problem" $pair {*}$at
            }
            continue
        }
        lassign $inner p q r s
        set product [list [expr {$a * $p + $b * $r}] [expr {$a * $q + $b * $s}] \
            [expr {$c * $p + $d * $r}] [expr {$c * $q + $d * $s}]]
        foreach origin $origins {
            lassign $origin x y
            place $child $product [expr {$a * $x + $b * $y + $dx}] [expr {$c * $x + $d * $y + $dy}] $trail
        }
    }
}

proc bola::gds::count {text pair x y} {
    variable unjudged
    if {[dict exists $unjudged $text]} {
        dict with unjudged $text {
            incr count
        }
    } else {
        dict set unjudged $text [dict create pair $pair point [list $x $y] count 1]
    }
}

# ENTRY

# Drawn shapes of LAYERS (name -> {layer datatype}) in CELL and below, in
# 0.1 nm, and the cell's own prBoundary (235/4). Returns a dict with shapes
# (name -> rects), unjudged (a list of dicts: layer, text, point where it is
# first placed, count of placements), boundary (bounding box, or empty) and
# labels, the cell's own port texts by PORTS (see port_texts).
proc bola::gds::drawn {file cell layers {ports {}}} {
    variable path $file
    variable structures
    variable placed
    variable held
    variable unjudged

    set wanted {}
    dict for {name pair} $layers {
        dict lappend wanted [format %d/%d {*}$pair] $name
    }
    set boundary_pair 235/4
    if {![dict exists $wanted $boundary_pair]} {
        dict set wanted $boundary_pair {}
    }
    dict for {pair port} $ports {
        set pin [lindex $port 1]
        if {![dict exists $wanted $pin]} {
            dict set wanted $pin {}
        }
    }

    if {![file exists $file]} {
        fail "no such file"
    }
    if {![file isfile $file] || [catch {::open $file r} channel]} {
        fail "cannot be read"
    }
    try {
        fconfigure $channel -translation binary
        set data [::read $channel]
    } on error {} {
        fail "cannot be read"
    } finally {
        ::close $channel
    }

    # Structures are freed on every way out, because a large library holds
    # millions of rects once placed.
    array unset placed
    array unset held
    set unjudged {}
    try {
        parse $data $wanted $ports
        unset data
        if {![dict exists $structures $cell]} {
            fail "cell $cell is not in the file"
        }
        set boundary {}
        set own [dict get $structures $cell shapes]
        if {[dict exists $own $boundary_pair]} {
            set boundary [bola::rects::bbox [dict get $own $boundary_pair]]
        }
        set labels [port_texts [dict get $structures $cell texts] $own $ports]
        dict for {pair names} $wanted {
            if {[llength $names] == 0} {
                dict for {name structure} $structures {
                    dict unset structures $name shapes $pair
                }
            }
        }
        place $cell {1 0 0 1} 0 0 {}

        set shapes {}
        dict for {name pair} $layers {
            set pair [format %d/%d {*}$pair]
            if {[info exists placed($pair)]} {
                dict set shapes $name $placed($pair)
                unset placed($pair)
            } else {
                dict set shapes $name {}
            }
        }
        set names {}
        dict for {pair list} $wanted {
            foreach name $list {
                dict set names $pair $name
            }
        }
        set found {}
        dict for {text item} $unjudged {
            set pair [dict get $item pair]
            if {[dict exists $names $pair]} {
                lappend found [dict create layer [dict get $names $pair] text $text \
                    point [dict get $item point] count [dict get $item count]]
            }
        }
    } finally {
        set structures {}
        set unjudged {}
        array unset placed
        array unset held
    }
    return [dict create shapes $shapes unjudged $found boundary $boundary labels $labels]
}

# Port labels from the cell's own texts. PORTS maps a text's layer/datatype
# to {layer pin_pair optional}: the label takes the pin shape of the cell
# under the text as its rect, and without one it is a point, or no port at
# all when the pin shape is required.
proc bola::gds::port_texts {texts own ports} {
    set labels {}
    foreach text $texts {
        lassign $text pair string x y
        lassign [dict get $ports $pair] layer pin required
        set rect {}
        if {[dict exists $own $pin]} {
            foreach candidate [dict get $own $pin] {
                lassign $candidate x1 y1 x2 y2
                if {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} {
                    set rect $candidate
                    break
                }
            }
        }
        if {[llength $rect] == 0} {
            if {$required} continue
            set rect [list $x $y $x $y]
        }
        set label [dict create text $string type $layer layer $layer rect $rect port 1 index ""]
        if {$label ni $labels} {
            lappend labels $label
        }
    }
    return $labels
}
