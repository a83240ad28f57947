namespace eval bola::checks {
    variable names {pins boundary class grid area}
    variable later {obs access mustjoin antenna abutment wells}
}

proc bola::checks::finding {check cell object message {point {}}} {
    return [dict create check $check cell $cell object $object message $message point $point]
}

proc bola::checks::um {value} {
    return [bola::rects::to_microns $value]
}

proc bola::checks::um2 {value} {
    return [bola::rects::area_to_microns $value]
}

proc bola::checks::point_text {point} {
    lassign $point x y
    return "([um $x], [um $y])"
}

proc bola::checks::rect_text {kind points} {
    return "[string toupper $kind] [join [lmap value $points {um $value}]]"
}

# Shapes of a pin, with every via placed from the technology LEF, as a list
# of {layer rects shape} entries. A shape that cannot be judged is returned
# in the second list.
proc bola::checks::pin_shapes {pin tech} {
    set judged {}
    set unjudged {}
    foreach port [dict get $pin ports] {
        foreach shape [dict get $port shapes] {
            switch -- [dict get $shape kind] {
                via {
                    set name [dict get $shape via]
                    if {![dict exists $tech vias $name]} {
                        lappend unjudged [list $shape "VIA $name is not defined in the technology LEF"]
                        continue
                    }
                    lassign [dict get $shape points] dx dy
                    foreach part [dict get $tech vias $name shapes] {
                        set rects [lmap rect [dict get $part rects] {
                            lassign $rect x1 y1 x2 y2
                            list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
                        }]
                        lappend judged [list [dict get $part layer] $rects $shape]
                    }
                }
                default {
                    # A PATH without WIDTH takes the layer's own.
                    if {[dict get $shape kind] eq "path" && ![dict exists $shape width]} {
                        set layer [dict get $shape layer]
                        if {![dict exists $tech layers $layer width]} {
                            lappend unjudged [list $shape "PATH has no WIDTH and the technology LEF gives $layer none"]
                            continue
                        }
                        lassign [bola::rects::path [dict get $shape points] [dict get $tech layers $layer width]] rects problem
                        dict set shape rects $rects
                        dict set shape slanted [expr {$problem ne ""}]
                        dict set shape problem $problem
                    }
                    if {[dict get $shape slanted]} {
                        lappend unjudged [list $shape "[dict get $shape problem]"]
                        continue
                    }
                    lappend judged [list [dict get $shape layer] [dict get $shape rects] $shape]
                }
            }
        }
    }
    return [list $judged $unjudged]
}

# The routing layers below and above each cut layer, in the technology
# LEF's order of layers
proc bola::checks::cut_layers {tech} {
    set result {}
    set below ""
    set open {}
    dict for {name layer} [dict get $tech layers] {
        if {![dict exists $layer type]} continue
        switch -- [dict get $layer type] {
            ROUTING {
                foreach cut $open {
                    dict set result $cut [list $below $name]
                }
                set open {}
                set below $name
            }
            CUT {
                if {$below ne ""} {
                    lappend open $name
                }
            }
        }
    }
    return $result
}

# The pairs of layers whose drawn cuts the pins check needs for MACRO
proc bola::checks::cut_pairs {macro tech} {
    set pairs {}
    set cuts [cut_layers $tech]
    dict for {name pin} [dict get $macro pins] {
        foreach entry [lindex [pin_shapes $pin $tech] 0] {
            set layer [lindex $entry 0]
            if {[dict exists $cuts $layer] && [dict get $cuts $layer] ni $pairs} {
                lappend pairs [dict get $cuts $layer]
            }
        }
    }
    return $pairs
}

# Drawn cuts between the layers of PAIR that overlap RECT and the metal of
# net NAME below them
proc bola::checks::net_cuts {layout name pair rect} {
    if {![dict exists $layout cuts $pair]} {
        return {}
    }
    lassign $rect x1 y1 x2 y2
    set result {}
    foreach cut [dict get $layout cuts $pair] {
        lassign $cut a b c d
        if {$a < $x2 && $x1 < $c && $b < $y2 && $y1 < $d
                && [llength [bola::layout::metal $layout $name [lindex $pair 0] $cut]]} {
            lappend result $cut
        }
    }
    return $result
}

proc bola::checks::union_by_layer {entries} {
    set result {}
    foreach entry $entries {
        lassign $entry layer rects
        dict lappend result $layer {*}$rects
    }
    dict for {layer rects} $result {
        dict set result $layer [bola::rects::normalize $rects]
    }
    return $result
}

# 1 when one rect of SET holds all of RECT, which spares a subtraction in
# the common case
proc bola::checks::inside {rect set} {
    lassign $rect x1 y1 x2 y2
    foreach other $set {
        lassign $other a b c d
        if {$a <= $x1 && $b <= $y1 && $x2 <= $c && $y2 <= $d} {
            return 1
        }
    }
    return 0
}

# Area of a set whose rects do not overlap, such as a normalized one
proc bola::checks::disjoint_area {set} {
    set total 0
    foreach rect $set {
        lassign $rect x1 y1 x2 y2
        set total [expr {$total + ($x2 - $x1) * ($y2 - $y1)}]
    }
    return $total
}

proc bola::checks::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

proc bola::checks::length {run} {
    return [expr {[lindex $run 1] - [lindex $run 0]}]
}

# PINS

proc bola::checks::pins {cell macro tech layout} {
    set findings {}
    set pins [dict get $macro pins]

    # Shapes that are not rectangles are kept out of the pieces.
    if {[dict exists $layout unjudged]} {
        foreach item [dict get $layout unjudged] {
            set text [dict get $item text]
            set count [dict get $item count]
            if {$count > 1} {
                append text ", placed $count times,"
            }
            lappend findings [finding pins $cell [dict get $item layer] \
                "$text is not judged and joins no net" [dict get $item point]]
        }
    }

    set ported {}
    foreach label [dict get $layout labels] {
        if {[dict get $label port]} {
            dict lappend ported [dict get $label text] $label
        }
    }

    dict for {name labels} $ported {
        if {![dict exists $pins $name]} {
            set label [lindex $labels 0]
            lappend findings [finding pins $cell $name \
                "labelled port on [dict get $label type] has no PIN in the LEF" \
                [centre [dict get $label rect]]]
        }
    }
    dict for {name pin} $pins {
        if {![dict exists $ported $name]} {
            lappend findings [finding pins $cell $name \
                "PIN has no labelled port in the layout" [pin_point $pin]]
        }
    }

    dict for {name pin} $pins {
        if {![dict exists $ported $name]} continue
        lassign [pin_shapes $pin $tech] judged unjudged
        foreach entry $unjudged {
            lassign $entry shape reason
            lappend findings [finding pins $cell $name/[dict get $shape layer] \
                "$reason, so the shape is not judged" [lrange [dict get $shape points] 0 1]]
        }

        # A label without area bounds no PIN along its wire.
        set label_rects {}
        set label_points {}
        foreach label [dict get $ported $name] {
            lassign [dict get $label rect] x1 y1 x2 y2
            if {$x1 < $x2 && $y1 < $y2} {
                dict lappend label_rects [dict get $label layer] [dict get $label rect]
            } else {
                dict lappend label_points [dict get $label layer] [dict get $label rect]
            }
        }

        # Every shape on the net's own metal and inside the pin's labels
        set pin_layers {}
        foreach entry $judged {
            lassign $entry layer rects shape
            if {![dict exists $tech layers $layer]} {
                lappend findings [finding pins $cell $name/$layer \
                    "layer $layer is not defined in the technology LEF" [lrange [dict get $shape points] 0 1]]
                continue
            }
            dict lappend pin_layers $layer {*}$rects
        }
        # The rects are taken as the LEF gives them: what is off or past is
        # the same set whichever way the pin is cut into rects, and it is
        # normalized before it is reported. A cut of a PORT lies on drawn
        # cuts of its layer on the net, and labels are on metal only.
        set cut_layers [cut_layers $tech]
        dict for {layer rects} $pin_layers {
            set is_cut [dict exists $cut_layers $layer]
            set off {}
            foreach rect $rects {
                if {$is_cut} {
                    set metal [net_cuts $layout $name [dict get $cut_layers $layer] $rect]
                } else {
                    set metal [bola::layout::metal $layout $name $layer $rect]
                }
                if {![inside $rect $metal]} {
                    lappend off {*}[bola::rects::cut $rect $metal]
                }
            }
            if {[llength $off]} {
                set off [bola::rects::normalize $off]
                lappend findings [finding pins $cell $name/$layer \
                    "PIN has [um2 [disjoint_area $off]] um² off the drawn $layer of net $name" \
                    [lrange [lindex $off 0] 0 1]]
            }
            if {$is_cut} continue
            set labelled {}
            if {[dict exists $label_rects $layer]} {
                set labelled [dict get $label_rects $layer]
            }
            set points {}
            if {[dict exists $label_points $layer]} {
                set points [dict get $label_points $layer]
            }
            set past {}
            foreach rect $rects {
                if {[llength $points] && [llength [reaching $points $rect]]} continue
                if {![inside $rect $labelled]} {
                    lappend past {*}[bola::rects::cut $rect $labelled]
                }
            }
            if {[llength $past]} {
                set past [bola::rects::normalize $past]
                lappend findings [finding pins $cell $name/$layer \
                    "PIN reaches [um2 [disjoint_area $past]] um² past the port labels of $name on $layer" \
                    [lrange [lindex $past 0] 0 1]]
            }
        }

        # Width across the wire at every label
        foreach label [dict get $ported $name] {
            set layer [dict get $label layer]
            set object $name/$layer
            set point [centre [dict get $label rect]]
            lassign $point x y
            if {$layer eq ""} {
                lappend findings [finding pins $cell $name \
                    "port label on [dict get $label type], which is no LEF layer" $point]
                continue
            }
            lassign [dict get $label rect] x1 y1 x2 y2
            if {$x1 == $x2 || $y1 == $y2} {
                lappend findings [finding pins $cell $object \
                    "port label has no area, so the PIN's extent along the wire is not judged" $point]
            }
            lassign [runs_at $layout $name $layer $x $y] whole metal run_x run_y
            if {[llength $run_x] == 0} {
                lappend findings [finding pins $cell $object "label is not on drawn $layer" $point]
                continue
            }
            set across [expr {[length $run_x] >= [length $run_y] ? "y" : "x"}]

            # Only metal within the run across the wire can give its width
            # there. Along the wire the metal is read as far as the run
            # goes, up to 10 um past the label, because a branch is told
            # from the wire by how far it reaches.
            lassign [dict get $label rect] x1 y1 x2 y2
            set reach 100000
            if {$across eq "y"} {
                set region [list [expr {max([lindex $run_x 0], $x1 - $reach)}] [lindex $run_y 0] \
                    [expr {min([lindex $run_x 1], $x2 + $reach)}] [lindex $run_y 1]]
            } else {
                set region [list [lindex $run_x 0] [expr {max([lindex $run_y 0], $y1 - $reach)}] \
                    [lindex $run_x 1] [expr {min([lindex $run_y 1], $y2 + $reach)}]]
            }
            if {$whole} {
                set metal [reaching $metal $region]
            } else {
                set metal [bola::layout::metal $layout $name $layer $region]
            }
            set drawn [span $metal [dict get $label rect] $across]
            if {[llength $drawn] == 0} {
                lappend findings [finding pins $cell $object "label reaches past its drawn $layer" $point]
                continue
            }
            set shapes {}
            if {[dict exists $pin_layers $layer]} {
                set shapes [dict get $pin_layers $layer]
            }
            if {![bola::rects::contains_of $shapes $x $y]} {
                lappend findings [finding pins $cell $object "no PIN shape on $layer covers the label" $point]
                continue
            }
            set width [span $shapes [dict get $label rect] $across]
            if {[llength $width] == 0} {
                lappend findings [finding pins $cell $object "PIN covers only part of the label" $point]
            } elseif {[length $width] != [length $drawn]} {
                lappend findings [finding pins $cell $object \
                    "PIN is [um [length $width]] um across the wire at the label, the drawn wire [um [length $drawn]] um" $point]
            }
        }
    }
    return $findings
}

# The runs of drawn metal of a net through a point along x and along y, as
# {whole metal run_x run_y}. A net of at most bola::connect::few rects on the
# layer is read whole (WHOLE is 1 and METAL holds it). A larger one, such as
# a macro's supply net, is read along the two lines through the point
# (WHOLE is 0). The runs are empty when the point is on no metal of the net.
proc bola::checks::runs_at {layout name layer x y} {
    if {[bola::layout::metal_count $layout $name $layer] <= $bola::connect::few} {
        set metal [bola::layout::metal $layout $name $layer]
        set run_x [bola::rects::run_of $metal $x $y x]
        if {[llength $run_x] == 0} {
            return [list 1 $metal {} {}]
        }
        return [list 1 $metal $run_x [bola::rects::run_of $metal $x $y y]]
    }
    set run_x [net_run $layout $name $layer $x $y x]
    if {[llength $run_x] == 0} {
        return {0 {} {} {}}
    }
    return [list 0 {} $run_x [net_run $layout $name $layer $x $y y]]
}

# The run of drawn metal of a net through a point along AXIS. The line is
# read 2 um each way and widened four times over until the run ends inside
# it, so that a long wire is read only as far as it goes.
proc bola::checks::net_run {layout name layer x y axis} {
    set reach 20000
    while 1 {
        if {$axis eq "x"} {
            set region [list [expr {$x - $reach}] $y [expr {$x + $reach}] $y]
            set position $x
        } else {
            set region [list $x [expr {$y - $reach}] $x [expr {$y + $reach}]]
            set position $y
        }
        set run [bola::rects::run_of [bola::layout::metal $layout $name $layer $region] $x $y $axis]
        if {[llength $run] == 0} {
            return {}
        }
        lassign $run low high
        if {$low > $position - $reach && $high < $position + $reach} {
            return $run
        }
        set reach [expr {$reach * 4}]
    }
}

# The rects of SET that reach the closed region
proc bola::checks::reaching {set region} {
    lassign $region x1 y1 x2 y2
    set result {}
    foreach rect $set {
        lassign $rect a b c d
        if {$a <= $x2 && $x1 <= $c && $b <= $y2 && $y1 <= $d} {
            lappend result $rect
        }
    }
    return $result
}

# The extent across the wire at a label. The strip over the label is cut
# into slabs at every edge across, and a slab is covered when metal spanning
# it covers the label's whole length, so a contact landing that meets the
# wire over part of the label does not widen it. Of the covered slabs around
# the label's centre line, those that reach at least as far along the wire as
# the metal within the label's own extent across are the wire. A branch that
# leaves the wire under the label stops at the label's ends and is left out.
proc bola::checks::span {set rect across} {
    lassign $rect x1 y1 x2 y2
    lassign [centre $rect] x y
    if {$across eq "y"} {
        set low $x1
        set high $x2
        set middle $y
        set side_lo $y1
        set side_hi $y2
    } else {
        set low $y1
        set high $y2
        set middle $x
        set side_lo $x1
        set side_hi $x2
    }
    if {$low == $high} {
        return [bola::rects::run $set $x $y $across]
    }
    if {$across eq "y"} {
        lassign {0 2 1 3} along_lo along_hi across_lo across_hi
    } else {
        lassign {1 3 0 2} along_lo along_hi across_lo across_hi
    }
    set edges {}
    foreach item $set {
        lappend edges [lindex $item $across_lo] [lindex $item $across_hi]
    }
    if {[llength $edges] == 0} {
        return {}
    }
    set edges [lsort -integer -unique $edges]
    if {$middle < [lindex $edges 0] || $middle > [lindex $edges end]} {
        return {}
    }

    # Each slab's reach along the wire, or {} where it is not covered
    set slabs {}
    foreach bottom [lrange $edges 0 end-1] top [lrange $edges 1 end] {
        set spans {}
        foreach item $set {
            if {[lindex $item $across_lo] <= $bottom && [lindex $item $across_hi] >= $top} {
                lappend spans [list [lindex $item $along_lo] [lindex $item $along_hi]]
            }
        }
        set reach {}
        foreach interval [bola::rects::merge $spans] {
            if {[lindex $interval 0] <= $low && [lindex $interval 1] >= $high} {
                set reach $interval
                break
            }
        }
        lappend slabs [list $bottom $top $reach]
    }

    # The slab that holds the centre line, the lower one on an edge
    set at -1
    foreach slab $slabs {
        incr at
        lassign $slab bottom top reach
        if {$bottom <= $middle && $middle <= $top} break
    }
    if {[llength [lindex $slabs $at 2]] == 0} {
        if {$middle == [lindex $slabs $at 1] && $at + 1 < [llength $slabs]
                && [llength [lindex $slabs $at+1 2]]} {
            incr at
        } else {
            return {}
        }
    }

    # The least reach of the covered slabs within the label's extent across
    set first $at
    while {$first > 0 && [llength [lindex $slabs $first-1 2]]} {
        incr first -1
    }
    set last $at
    while {$last + 1 < [llength $slabs] && [llength [lindex $slabs $last+1 2]]} {
        incr last
    }
    lassign [lindex $slabs $at 2] reach_lo reach_hi
    for {set i $first} {$i <= $last} {incr i} {
        lassign [lindex $slabs $i] bottom top reach
        if {$top > $side_lo && $bottom < $side_hi} {
            lassign $reach lo hi
            set reach_lo [expr {max($reach_lo, $lo)}]
            set reach_hi [expr {min($reach_hi, $hi)}]
        }
    }

    # Out from the centre while the slabs reach as far
    set start [lindex $slabs $at 0]
    for {set i [expr {$at - 1}]} {$i >= $first} {incr i -1} {
        lassign [lindex $slabs $i] bottom top reach
        if {[lindex $reach 0] > $reach_lo || [lindex $reach 1] < $reach_hi} break
        set start $bottom
    }
    set end [lindex $slabs $at 1]
    for {set i [expr {$at + 1}]} {$i <= $last} {incr i} {
        lassign [lindex $slabs $i] bottom top reach
        if {[lindex $reach 0] > $reach_lo || [lindex $reach 1] < $reach_hi} break
        set end $top
    }
    return [list $start $end]
}

proc bola::checks::pin_point {pin} {
    foreach port [dict get $pin ports] {
        foreach shape [dict get $port shapes] {
            return [lrange [dict get $shape points] 0 1]
        }
    }
    return {}
}

# BOUNDARY

proc bola::checks::boundary {cell macro tech layout} {
    set drawn [dict get $layout boundary]
    if {[llength $drawn] != 4} {
        return [list [finding boundary $cell boundary \
            "the layout has no drawn boundary (neither prBoundary nor FIXED_BBOX)"]]
    }
    lassign $drawn x1 y1 x2 y2
    set findings {}
    if {![dict exists $macro size]} {
        lappend findings [finding boundary $cell SIZE "the LEF has no SIZE" [list $x1 $y1]]
    } else {
        lassign [dict get $macro size] width height
        if {$width != $x2 - $x1 || $height != $y2 - $y1} {
            lappend findings [finding boundary $cell SIZE \
                "SIZE [um $width] BY [um $height] differs from the drawn boundary, [um [expr {$x2 - $x1}]] by [um [expr {$y2 - $y1}]]" \
                [list $x1 $y1]]
        }
    }
    set origin {0 0}
    if {[dict exists $macro origin]} {
        set origin [dict get $macro origin]
    }
    lassign $origin ox oy
    if {$ox + $x1 != 0 || $oy + $y1 != 0} {
        lappend findings [finding boundary $cell ORIGIN \
            "ORIGIN [um $ox] [um $oy] puts the boundary's lower-left corner at [point_text [list [expr {$ox + $x1}] [expr {$oy + $y1}]]], not (0, 0)" \
            [list $x1 $y1]]
    }
    lappend findings {*}[foreign $cell $macro $layout]
    return $findings
}

# The pins and the boundary are judged with the layout's own coordinates
# taken as the LEF's, which is where a FOREIGN of no point, or of (0, 0) in
# N, places the structure. Stream-out places the structure that FOREIGN names.
proc bola::checks::foreign {cell macro layout} {
    if {![dict exists $macro foreign]} {
        return {}
    }
    set drawn [dict get $layout cell]
    set findings {}
    foreach statement [dict get $macro foreign] {
        set name [dict get $statement name]
        if {$name ne $drawn} {
            lappend findings [finding boundary $cell FOREIGN \
                "FOREIGN names the structure $name, but the layout's cell is $drawn"]
        }
        set point [dict get $statement point]
        set orient [dict get $statement orient]
        if {[llength $point] == 0} {
            set point {0 0}
        }
        if {$point ne {0 0} || $orient ne "N"} {
            lappend findings [finding boundary $cell FOREIGN \
                "FOREIGN places the structure at [point_text $point] in $orient, not at (0, 0) in N where its shapes meet the pins"]
        }
    }
    return $findings
}

# CLASS

proc bola::checks::class {cell macro tech layout} {
    if {![dict exists $macro class]} {
        return [list [finding class $cell CLASS "the LEF has no CLASS"]]
    }
    set class [dict get $macro class]
    set sites [dict get $macro sites]
    set findings {}
    switch -- [lindex $class 0] {
        BLOCK {
            foreach site $sites {
                lappend findings [finding class $cell SITE \
                    "CLASS [join $class] carries SITE [lindex $site 0]"]
            }
        }
        CORE {
            if {[llength $sites] == 0} {
                lappend findings [finding class $cell SITE "CLASS [join $class] carries no SITE"]
            }
            foreach site $sites {
                if {![dict exists $tech sites [lindex $site 0]]} {
                    lappend findings [finding class $cell SITE \
                        "SITE [lindex $site 0] is not defined in the technology LEF"]
                }
            }
        }
    }
    return $findings
}

# GRID

proc bola::checks::grid {cell macro tech layout} {
    set step [dict get $tech grid]
    set findings {}
    foreach key {size origin} word {SIZE ORIGIN} {
        if {![dict exists $macro $key]} continue
        set off [off_grid [dict get $macro $key] $step]
        if {[llength $off]} {
            lappend findings [finding grid $cell $word \
                "$word [join [lmap value [dict get $macro $key] {um $value}]] has [join [lmap value $off {um $value}]] off the [um $step] um grid"]
        }
    }
    set shapes {}
    dict for {name pin} [dict get $macro pins] {
        foreach port [dict get $pin ports] {
            foreach shape [dict get $port shapes] {
                lappend shapes $name $shape
            }
        }
    }
    foreach shape [dict get $macro obs] {
        lappend shapes OBS $shape
    }
    foreach {owner shape} $shapes {
        set points [dict get $shape points]
        set off [off_grid $points $step]
        if {[llength $off]} {
            lappend findings [finding grid $cell $owner/[dict get $shape layer] \
                "[rect_text [dict get $shape kind] $points] has [join [lmap value $off {um $value}]] off the [um $step] um grid" \
                [lrange $points 0 1]]
        }
    }
    return $findings
}

proc bola::checks::off_grid {values step} {
    set off {}
    foreach value $values {
        if {$value % $step != 0 && $value ni $off} {
            lappend off $value
        }
    }
    return $off
}

# AREA

proc bola::checks::area {cell macro tech layout} {
    set findings {}
    dict for {name pin} [dict get $macro pins] {
        lassign [pin_shapes $pin $tech] judged
        dict for {layer rects} [union_by_layer $judged] {
            if {![dict exists $tech layers $layer type]
                    || [dict get $tech layers $layer type] ne "ROUTING"} continue
            if {![dict exists $tech layers $layer area]} {
                lappend findings [finding area $cell $name/$layer \
                    "the technology LEF gives $layer no AREA, so the pin is not judged"]
                continue
            }
            # AREA is in 1e-6 um², and one of those is 100 units of (0.1 nm)².
            set least [expr {[dict get $tech layers $layer area] * 100}]
            # The rects are normalized, so each piece is as well: its area
            # is the sum of its rects', and its first rect is its lowest and
            # leftmost.
            foreach piece [bola::rects::pieces_of $rects] {
                set size [disjoint_area $piece]
                if {$size < $least} {
                    lappend findings [finding area $cell $name/$layer \
                        "pin piece of [um2 $size] um² is under the $layer AREA of [um2 $least] um²" \
                        [lrange [lindex $piece 0] 0 1]]
                }
            }
        }
    }
    return $findings
}
