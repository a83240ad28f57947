namespace eval bola::layout {
    # LEF layer -> Magic plane and base type
    variable base {
        li1 {locali locali} met1 {metal1 metal1} met2 {metal2 metal2}
        met3 {metal3 metal3} met4 {metal4 metal4} met5 {metal5 metal5}
        nwell {well nwell} pwell {well pwell}
    }
    variable material {}            ;# LEF layer -> Magic types that carry it
    variable cuts {}                ;# Magic contact type -> {lower upper}
    variable label_layer {}         ;# Magic type -> LEF layer of a label on it
    variable contact_layers {}      ;# Magic contact type -> routing layers it carries

    # Drawn purpose of each layer and cut in the kit's GDS map. Magic reads
    # the pin purpose (16) as the same metal, so the drawn shapes come from
    # Bola's own GDS reader.
    variable drawn_purpose {
        li1 {67 20} met1 {68 20} met2 {69 20} met3 {70 20} met4 {71 20}
        met5 {72 20} nwell {64 20}
        mcon {67 44} via1 {68 44} via2 {69 44} via3 {70 44} via4 {71 44}
    }
    variable drawn_cuts {mcon {li1 met1} via1 {met1 met2} via2 {met2 met3} via3 {met3 met4} via4 {met4 met5}}

    # GDS texts that are ports: a text on the label or pin purpose of a
    # routing layer takes the pin shape under it, or is a point without one.
    # A well text is a port only on a pin shape, as in Magic's GDS input.
    variable port_texts {
        67/5 {li1 67/16 0} 67/16 {li1 67/16 0} 68/5 {met1 68/16 0} 68/16 {met1 68/16 0}
        69/5 {met2 69/16 0} 69/16 {met2 69/16 0} 70/5 {met3 70/16 0} 70/16 {met3 70/16 0}
        71/5 {met4 71/16 0} 71/16 {met4 71/16 0} 72/5 {met5 72/16 0} 72/16 {met5 72/16 0}
        64/5 {nwell 64/16 1} 64/16 {nwell 64/16 1}
        64/59 {pwell 122/16 1} 122/5 {pwell 122/16 1} 122/16 {pwell 122/16 1}
    }
}

proc bola::layout::input_error {message} {
    return -code error -errorcode {BOLA INPUT} $message
}

# TECHNOLOGY MAP

# The material of a layer is every type on its plane that the technology's
# connect section joins to the base type, obstructions, fill and metal
# resistors left out, and every contact that carries the base type,
# so met1 is metal1 with every mcon and via1 on it. A contact that carries
# two routing layers is a cut between them. The map follows the technology
# file's own names and aliases.
proc bola::layout::read_tech {path} {
    variable base
    variable material
    variable cuts
    variable label_layer
    if {![file readable $path]} {
        input_error "layout: cannot read the Magic technology file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set canonical {}
    set planes {}
    set contacts {}
    set connects {}
    set section ""
    foreach line $lines {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {$section eq "" && $line in {types contact connect}} {
            set section $line
            continue
        }
        if {$line eq "end"} {
            set section ""
            continue
        }
        switch -- $section {
            types {
                set names [split [lindex $line 1] ,]
                foreach name $names {
                    dict set canonical $name [lindex $names 0]
                }
                dict lappend planes [string trimleft [lindex $line 0] -] [lindex $names 0]
            }
            contact {
                if {[llength $line] >= 3} {
                    lappend contacts $line
                }
            }
            connect {
                lappend connects [string map {* ""} [split [lindex $line 0] ,]]
            }
        }
    }

    set material {}
    set cuts {}
    set label_layer {}
    set carried {}
    foreach {layer place} $base {
        lassign $place plane type
        if {![dict exists $canonical $type] || ![dict exists $planes $plane]} {
            input_error "layout: $path defines no type $type on a plane $plane"
        }
        set type [dict get $canonical $type]
        set joined [list $type]
        foreach group $connects {
            set group [lmap name $group {
                expr {[dict exists $canonical $name] ? [dict get $canonical $name] : [continue]}
            }]
            if {$type in $group} {
                lappend joined {*}$group
            }
        }
        set types {}
        foreach name [dict get $planes $plane] {
            if {[string match obs* $name] || [string match *fill $name]} continue
            if {$plane eq "well" && $name ne $type} continue
            if {$name ni $joined} continue
            lappend types $name
            dict set label_layer $name $layer
        }
        foreach contact $contacts {
            set name [lindex $contact 0]
            if {[string match obs* $name] || ![dict exists $canonical $name]} continue
            set residues {}
            foreach residue [lrange $contact 1 end] {
                if {[dict exists $canonical $residue]} {
                    lappend residues [dict get $canonical $residue]
                }
            }
            if {$type in $residues} {
                set name [dict get $canonical $name]
                lappend types $name
                dict lappend carried $name $layer
                dict unset label_layer $name
            }
        }
        dict set material $layer [lsort -unique $types]
    }
    variable contact_layers {}
    dict for {name layers} $carried {
        if {[llength $layers] == 2} {
            dict set cuts $name $layers
        }
        set routing [lmap layer $layers {expr {$layer in {nwell pwell} ? [continue] : $layer}}]
        if {[llength $routing]} {
            dict set contact_layers $name $routing
        }
    }
    return $material
}

# MAG FILES

# Reads a .mag file that Magic wrote, or its TEXT when that has been read
# already. Lengths are returned in 0.1 nm: a file unit is a lambda of
# 0.01 um times the magscale ratio.
proc bola::layout::read_mag {path {text ""}} {
    if {$text eq ""} {
        if {![file readable $path]} {
            input_error "layout: cannot read $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
    }
    set lines [split $text \n]

    set scale 100
    set section ""
    set shapes {}
    set triangles {}
    set labels {}
    set properties {}
    set uses 0
    set tech ""
    set number 0
    set painted 1
    foreach line $lines {
        incr number

        # Rectangles are most of a file, so the common form is read first.
        if {$painted && [scan $line "rect %d %d %d %d%n" x1 y1 x2 y2 end] == 5
                && $end == [string length $line]} {
            dict lappend shapes $section [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            continue
        }
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set painted [expr {$section ni {checkpaint labels properties end}
                && ![string match error_* $section]}]
            continue
        }
        set word [lindex $line 0]
        switch -- $word {
            use {
                incr uses
                continue
            }
            tech {
                set tech [lindex $line 1]
                continue
            }
            magic - timestamp - transform - box - parent - array {
                continue
            }
            magscale {
                lassign $line - numerator denominator
                if {![string is integer -strict $numerator] || ![string is integer -strict $denominator]
                        || $denominator <= 0 || (100 * $numerator) % $denominator != 0} {
                    input_error "layout: $path:$number: cannot use magscale $numerator $denominator"
                }
                set scale [expr {100 * $numerator / $denominator}]
                continue
            }
            rect {
                if {$section in {checkpaint labels properties end}
                        || [string match error_* $section]} {
                    continue
                }
                set box [to_units $path $number [lrange $line 1 end] $scale]
                dict lappend shapes $section $box
            }
            tri {
                if {$section in {checkpaint labels properties end}
                        || [string match error_* $section]} {
                    continue
                }
                set box [to_units $path $number [lrange $line 1 4] $scale]
                lappend triangles [list $section $box [lrange $line 5 end]]
            }
            rlabel - flabel {
                lappend labels [read_label $path $number $line $scale]
            }
            port {
                if {[llength $labels] == 0} {
                    input_error "layout: $path:$number: port line before any label"
                }
                set label [lindex $labels end]
                dict set label port 1
                dict set label index [lindex $line 1]
                lset labels end $label
            }
            string {
                dict set properties [lindex $line 1] [lrange $line 2 end]
            }
            default {
                input_error "layout: $path:$number: cannot read: $line"
            }
        }
    }
    if {$section ne "end"} {
        input_error "layout: $path ends before << end >>"
    }
    return [dict create scale $scale shapes $shapes triangles $triangles labels $labels \
        properties $properties uses $uses tech $tech]
}

proc bola::layout::to_units {path number values scale} {
    if {[llength $values] != 4} {
        input_error "layout: $path:$number: a rectangle needs four numbers"
    }
    set result {}
    foreach value $values {
        # A leading zero is read as decimal, as Magic reads it, not octal.
        set whole [bola::rects::decimal $value]
        if {$whole eq ""} {
            input_error "layout: $path:$number: $value is not a whole number"
        }
        lappend result [expr {$whole * $scale}]
    }
    return $result
}

proc bola::layout::read_label {path number line scale} {
    variable label_layer

    # The form Magic writes is read with scan, and anything else word by
    # word below.
    if {([scan $line "%s %s s %d %d %d %d%n" kind type x1 y1 x2 y2 end] == 7
            || [scan $line "%s %s %d %d %d %d%n" kind type x1 y1 x2 y2 end] == 7)
            && $kind in {rlabel flabel}} {
        set rest [string range $line $end end]
        set skip [expr {$kind eq "rlabel" ? " %*s %n" : " %*s %*s %*s %*s %*s %*s %n"}]
        if {[scan $rest $skip start] == 1 && $start < [string length $rest]} {
            set layer [expr {[dict exists $label_layer $type] ? [dict get $label_layer $type] : ""}]
            return [dict create text [string range $rest $start end] type $type layer $layer \
                rect [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]] \
                port 0 index ""]
        }
    }

    set words [regexp -all -inline {\S+} $line]
    set type [lindex $words 1]
    set at 2
    if {[lindex $words $at] eq "s"} {
        incr at
    }
    set box [to_units $path $number [lrange $words $at [expr {$at + 3}]] $scale]
    incr at 4
    if {[lindex $words 0] eq "rlabel"} {
        incr at 1
    } else {
        incr at 6
    }

    # The text is the rest of the line, spaces included.
    set fields [regexp -all -inline -indices {\S+} $line]
    if {$at >= [llength $fields]} {
        input_error "layout: $path:$number: a label without text"
    }
    set text [string range $line [lindex $fields $at 0] end]
    set layer [expr {[dict exists $label_layer $type] ? [dict get $label_layer $type] : ""}]
    return [dict create text $text type $type layer $layer rect $box port 0 index ""]
}

# Magic loads an empty cell from a file that is no layout, with only a
# message, so the file's first and last lines are checked first. Returns the
# file's text.
proc bola::layout::check_mag {path} {
    if {[catch {open $path} channel]} {
        input_error "layout: cannot read $path"
    }
    set text [::read $channel]
    close $channel
    set trimmed [string trim $text]
    set first [string first \n $trimmed]
    set head [expr {$first < 0 ? $trimmed : [string range $trimmed 0 $first-1]}]
    set tail [string range $trimmed [string last \n $trimmed]+1 end]
    if {[string trim $head] ne "magic" || [string trim $tail] ne "<< end >>"} {
        input_error "layout: $path is not a whole Magic layout (it must begin with magic and end with << end >>)"
    }
    return $text
}

# READING A LAYOUT IN MAGIC

proc bola::layout::microns {value} {
    return [bola::rects::to_microns $value]um
}

# Every cell is judged as if alone: the cells of the last one are deleted,
# and Magic's units and GDS input style are set back to the technology's.
# Locking is off, so that a .mag that another Magic session holds open can
# still be read, and its lock is left alone.
proc bola::layout::reset {} {
    magic::locking disable
    magic::load bola__empty

    # Magic deletes no cell that another still places, so the top cells go
    # round by round. A subcell left from an earlier cell would otherwise
    # stand in for a missing file of the same name.
    while 1 {
        set deleted 0
        foreach name [magic::cellname list topcells] {
            if {$name in {bola__empty (UNNAMED)}} continue
            if {![catch {magic::cellname delete $name}]} {
                incr deleted
            }
        }
        if {!$deleted} break
    }
    catch {magic::cif istyle [magic::cif list istyle]}
    magic::snap internal
}

# A port label lies on the layer of its type. A label on a contact lies on
# every routing layer that the contact carries, and is given once for each.
# Labels of subcells are no ports once flattened, so only the cell's own count.
proc bola::layout::port_labels {labels} {
    variable label_layer
    variable contact_layers
    set result {}
    foreach label $labels {
        set type [dict get $label type]
        if {[dict exists $contact_layers $type]} {
            foreach layer [dict get $contact_layers $type] {
                lappend result [dict set label layer $layer]
            }
            continue
        }
        dict set label layer [expr {[dict exists $label_layer $type] ? [dict get $label_layer $type] : ""}]
        lappend result $label
    }
    return $result
}

# Loads CELL from a .mag or a GDS file and returns its boundary, labels,
# nets and the shapes that are not judged. The connected pieces of every
# layer stay in bola::connect for the checks. WORK is a folder that this
# reader alone writes.
proc bola::layout::read_cell {path cell work {keep {}}} {
    variable material
    if {[llength $material] == 0} {
        read_tech [magic::tech filename]
    }
    if {![file isfile $path]} {
        input_error "layout: no such file $path"
    }
    bola::connect::clear
    reset
    file mkdir $work
    set own [file join $work bola__own]

    switch -- [string tolower [file extension $path]] {
        .mag {
            if {$cell ne "" && $cell ne [file rootname [file tail $path]]} {
                input_error "layout: $path holds the cell [file rootname [file tail $path]], not $cell"
            }
            set cell [file rootname [file tail $path]]
            set text [check_mag $path]

            # A cell that places no subcell is read from its own file, which
            # is what Magic's flatten and save would write again.
            set flat [read_mag $path $text]
            unset text
            if {[dict get $flat uses] > 0 || [dict get $flat tech] ne [magic::tech name]} {
                set flat [flattened $path $cell $own]
            }
            set boundary {}
            if {[dict exists $flat properties FIXED_BBOX]} {
                set boundary [to_units $path 0 [dict get $flat properties FIXED_BBOX] [dict get $flat scale]]
            }
            lassign [mag_shapes $flat] layers cuts unjudged
            set labels [port_labels [dict get $flat labels]]
        }
        .gds - .gds2 - .gdsii {
            if {$cell eq ""} {
                set cell [file rootname [file tail $path]]
            }

            # The drawn shapes and the boundary come from Bola's own reader
            # first, so that a file it cannot read is named as such.
            variable drawn_purpose
            variable drawn_cuts
            variable port_texts
            set drawn [bola::gds::drawn $path $cell $drawn_purpose $port_texts]
            set boundary [dict get $drawn boundary]
            set layers {}
            set cuts {}
            dict for {name rects} [dict get $drawn shapes] {
                if {[dict exists $drawn_cuts $name]} {
                    lappend cuts [list {*}[dict get $drawn_cuts $name] $rects]
                } else {
                    dict set layers $name $rects
                }
            }
            set unjudged [dict get $drawn unjudged]
            set labels [dict get $drawn labels]
            unset drawn
        }
        default {
            input_error "layout: $path is neither a .mag nor a GDS file"
        }
    }

    # The drawn cuts between the pairs of layers in KEEP, by pair
    set kept {}
    foreach cut $cuts {
        lassign $cut lower upper rects
        if {[list $lower $upper] in $keep} {
            dict lappend kept [list $lower $upper] {*}$rects
        }
    }

    outside $cell $labels $layers $cuts $boundary
    bola::connect::pass $layers $cuts
    unset layers cuts
    return [dict create cell $cell file $path boundary $boundary labels $labels \
        nets [nets $labels] unjudged $unjudged cuts $kept]
}

# A port label that lies outside every shape of the cell names nothing that
# can be judged, so the cell is an input error.
proc bola::layout::outside {cell labels layers cuts boundary} {
    # The boundary counts among the shapes, so labels inside it are inside.
    if {[llength $boundary] == 4} {
        lassign $boundary left bottom right top
        set inside 1
        foreach label $labels {
            if {![dict get $label port]} continue
            lassign [dict get $label rect] x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2}]
            set y [expr {($y1 + $y2) / 2}]
            if {$x < $left || $x > $right || $y < $bottom || $y > $top} {
                set inside 0
                break
            }
        }
        if {$inside} {
            return
        }
    }
    set lists [lmap cut $cuts {lindex $cut 2}]
    dict for {layer list} $layers {
        lappend lists $list
    }
    if {[llength $boundary]} {
        lappend lists [list $boundary]
    }
    set extent {}
    foreach list $lists {
        foreach rect $list {
            lassign $rect a b c d
            if {[llength $extent] == 0} {
                set extent $rect
                lassign $rect left bottom right top
                continue
            }
            if {$a < $left} {set left $a}
            if {$b < $bottom} {set bottom $b}
            if {$c > $right} {set right $c}
            if {$d > $top} {set top $d}
        }
    }
    if {[llength $extent]} {
        set extent [list $left $bottom $right $top]
    }
    foreach label $labels {
        if {![dict get $label port]} continue
        lassign [dict get $label rect] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        lassign $extent left bottom right top
        if {[llength $extent] == 0 || $x < $left || $x > $right || $y < $bottom || $y > $top} {
            input_error "layout: $cell: port label [dict get $label text] at ([bola::rects::to_microns $x], [bola::rects::to_microns $y]) lies outside every shape of the cell"
        }
    }
}

# Loads a .mag that places subcells in Magic, flattens it into a scratch
# cell and reads that back from the file saved as OWN.
proc bola::layout::flattened {path cell own} {
    set file [file normalize $path]
    foreach {kind text} [list "cell name" $cell path $file] {
        set char [refused_character $text]
        if {$char ne ""} {
            input_error "layout: the $kind $text holds the character $char, which Magic does not take in a cell it loads"
        }
    }

    # Magic takes a subcell that is missing beside its parent from the
    # working folder, so it loads from Bola's own.
    set here [pwd]
    cd [file dirname $own]
    try {
        if {[catch {magic::load $file} message]} {
            input_error "layout: Magic cannot load $path: $message"
        }
        if {[lindex [magic::cellname list self] 0] ne $cell} {
            input_error "layout: Magic did not load $cell from $path"
        }

        # Magic turns a prBoundary shape into the FIXED_BBOX property, which
        # flatten does not copy.
        set fixed [magic::property FIXED_BBOX]
        magic::drc off
        magic::flatten bola__flat
        missing_subcells $path $cell
    } finally {
        cd $here
    }
    magic::load bola__flat
    if {[llength $fixed] == 4} {
        magic::property FIXED_BBOX $fixed
    }
    magic::save $own
    magic::load bola__empty
    set flat [read_mag $own.mag]
    file delete $own.mag
    return $flat
}

# Magic reads a subcell only when flatten needs it, and one whose file it
# cannot read is left empty with the flag not-found and only a message.
proc bola::layout::missing_subcells {path cell} {
    set seen [list $cell]
    set queue [list $cell]
    while {[llength $queue]} {
        set queue [lassign $queue parent]
        foreach child [magic::cellname list children $parent] {
            if {$child in $seen} continue
            lappend seen $child
            lappend queue $child
            if {"not-found" in [magic::cellname list flags $child]} {
                input_error "layout: $path: the subcell $child placed in $parent cannot be read from [magic::cellname list filepath $child]"
            }
        }
    }
}

# The first character of TEXT that Magic refuses in a cell name or a path
# it loads, shown as a Unicode code point unless printable, or empty
proc bola::layout::refused_character {text} {
    foreach char [split $text ""] {
        if {$char in {[ ] ,}} {
            return "\"$char\""
        }
        if {![string is ascii $char] || [string is control $char]} {
            return [format U+%04X [scan $char %c]]
        }
    }
    return ""
}

# Splits the shapes of a flattened .mag into layers and cuts. A contact type
# is material of both its layers and also joins them, and its cut entry says
# where its rects lie in each layer's list. Triangles are kept out
# and returned as not judged.
proc bola::layout::mag_shapes {flat} {
    variable material
    variable cuts
    set shapes [dict get $flat shapes]
    set layers {}
    set at {}
    dict for {layer types} $material {
        set rects {}
        foreach type $types {
            if {[dict exists $shapes $type]} {
                dict set at $type,$layer [llength $rects]
                lappend rects {*}[dict get $shapes $type]
            }
        }
        dict set layers $layer $rects
    }

    # A contact's rects are material of both its layers, so the pass joins
    # each to its own copy.
    set joins {}
    dict for {type pair} $cuts {
        if {[dict exists $shapes $type]} {
            lassign $pair lower upper
            lappend joins [list $lower $upper [dict get $shapes $type] \
                [dict get $at $type,$lower] [dict get $at $type,$upper]]
        }
    }
    set unjudged {}
    foreach triangle [dict get $flat triangles] {
        lassign $triangle type box direction
        dict for {layer types} $material {
            if {$type in $types} {
                lappend unjudged [dict create layer $layer count 1 point [lrange $box 0 1] \
                    text "$type triangle [join [lmap value $box {bola::rects::to_microns $value}]] $direction"]
            }
        }
    }
    return [list $layers $joins $unjudged]
}

# The pieces under each port label, by the label's text. A label is on the
# piece of its layer that holds the label's centre.
proc bola::layout::nets {labels} {
    set nets {}
    foreach label $labels {
        if {![dict get $label port] || [dict get $label layer] eq ""} continue
        lassign [dict get $label rect] x1 y1 x2 y2
        set piece [bola::connect::piece_at [dict get $label layer] \
            [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        if {$piece >= 0} {
            dict set nets [dict get $label text] $piece 1
        }
    }
    return $nets
}

# How many rects of drawn metal net NAME has on LAYER
proc bola::layout::metal_count {layout name layer} {
    if {![dict exists $layout nets $name]} {
        return 0
    }
    return [bola::connect::count_of $layer [dict get $layout nets $name]]
}

# Drawn metal of net NAME on LAYER that reaches REGION, or all of it when
# REGION is empty.
proc bola::layout::metal {layout name layer {region {}}} {
    if {![dict exists $layout nets $name]} {
        return {}
    }
    return [bola::connect::rects_of $layer [dict get $layout nets $name] $region]
}
