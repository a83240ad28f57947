namespace eval bola::layout {
    # LEF layer -> Magic type that carries it alone
    variable base {
        li1 locali met1 metal1 met2 metal2 met3 metal3 met4 metal4
        met5 metal5 nwell nwell pwell pwell
    }
    variable material {}
    variable label_layer {}

    # Drawn purpose of each layer in the kit's GDS map. Magic reads the pin
    # purpose (16) as the same metal, so the drawn shapes are read again.
    variable drawn_purpose {
        li1 {67 20} met1 {68 20} met2 {69 20} met3 {70 20} met4 {71 20}
        met5 {72 20} nwell {64 20}
    }
}

proc bola::layout::input_error {message} {
    return -code error -errorcode {BOLA INPUT} $message
}

# TECHNOLOGY MAP

# Every contact type of Magic's technology lists the layers it joins, so the
# met1 of a net is its metal1 plus every mcon and via1 on it. The map is read
# from the technology file to follow its own names and aliases.
proc bola::layout::read_tech {path} {
    variable base
    variable material
    variable label_layer
    if {![file readable $path]} {
        input_error "layout: cannot read the Magic technology file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set canonical {}
    set contacts {}
    set section ""
    foreach line $lines {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {$section eq "" && $line in {types contact}} {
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
            }
            contact {
                if {[llength $line] >= 3} {
                    lappend contacts $line
                }
            }
        }
    }

    set material {}
    set label_layer {}
    foreach {layer type} $base {
        if {![dict exists $canonical $type]} {
            input_error "layout: $path defines no type $type"
        }
        set type [dict get $canonical $type]
        set carriers [list $type]
        foreach contact $contacts {
            set residues {}
            foreach residue [lrange $contact 1 end] {
                if {[dict exists $canonical $residue]} {
                    lappend residues [dict get $canonical $residue]
                }
            }
            set name [lindex $contact 0]
            if {[string match obs* $name]} continue
            if {$type in $residues && [dict exists $canonical $name]} {
                lappend carriers [dict get $canonical $name]
            }
        }
        dict set material $layer [lsort -unique $carriers]
        dict set label_layer $type $layer
    }
    return $material
}

# MAG FILES

# Reads a .mag file that Magic wrote. Lengths are returned in 0.1 nm: a file
# unit is a lambda of 0.01 um times the magscale ratio.
proc bola::layout::read_mag {path} {
    if {![file readable $path]} {
        input_error "layout: cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set scale 100
    set section ""
    set shapes {}
    set labels {}
    set properties {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        set word [lindex $line 0]
        switch -- $word {
            magic - tech - timestamp - use - transform - box - parent - array {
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
    return [dict create scale $scale shapes $shapes labels $labels properties $properties]
}

proc bola::layout::to_units {path number values scale} {
    if {[llength $values] != 4} {
        input_error "layout: $path:$number: a rectangle needs four numbers"
    }
    set result {}
    foreach value $values {
        if {![string is integer -strict $value]} {
            input_error "layout: $path:$number: $value is not a whole number"
        }
        lappend result [expr {$value * $scale}]
    }
    return $result
}

proc bola::layout::read_label {path number line scale} {
    variable label_layer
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
# message, so the file's first and last lines are checked first.
proc bola::layout::check_mag {path} {
    if {[catch {open $path} channel]} {
        input_error "layout: cannot read $path"
    }
    set text [::read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[string trim [lindex $lines 0]] ne "magic" || [string trim [lindex $lines end]] ne "<< end >>"} {
        input_error "layout: $path is not a whole Magic layout (it must begin with magic and end with << end >>)"
    }
}

# Converts a set of Magic types to the LEF layers that they carry.
proc bola::layout::by_layer {shapes} {
    variable material
    set result {}
    dict for {layer carriers} $material {
        set rects {}
        foreach type $carriers {
            if {[dict exists $shapes $type]} {
                lappend rects {*}[dict get $shapes $type]
            }
        }
        if {[llength $rects]} {
            dict set result $layer [bola::rects::normalize $rects]
        }
    }
    return $result
}

# READING A LAYOUT IN MAGIC

proc bola::layout::microns {value} {
    return [bola::rects::to_microns $value]um
}

proc bola::layout::clear_cells {} {
    magic::load bola__empty
    foreach name [magic::cellname list allcells] {
        if {$name ni {bola__empty (UNNAMED)}} {
            catch {magic::cellname delete $name}
        }
    }
}

# Loads CELL from a .mag or a GDS file and returns its boundary, labels and
# the metal of every labelled port's net, read back from Magic's own
# connectivity. WORK is a folder that this reader alone writes.
proc bola::layout::read_cell {path cell work} {
    variable material
    if {[llength $material] == 0} {
        read_tech [magic::tech filename]
    }
    if {![file isfile $path]} {
        input_error "layout: no such file $path"
    }
    clear_cells

    switch -- [string tolower [file extension $path]] {
        .mag {
            if {$cell ne "" && $cell ne [file rootname [file tail $path]]} {
                input_error "layout: $path holds the cell [file rootname [file tail $path]], not $cell"
            }
            set cell [file rootname [file tail $path]]
            check_mag $path
            if {[catch {magic::load [file normalize $path]} message]} {
                input_error "layout: Magic cannot load $path: $message"
            }
        }
        .gds - .gds2 - .gdsii {
            if {[catch {magic::gds read [file normalize $path]} message]} {
                input_error "layout: Magic cannot read $path: $message"
            }
            if {$cell eq ""} {
                set cell [file rootname [file tail $path]]
            }
            if {$cell ni [magic::cellname list allcells]} {
                input_error "layout: $path holds no cell $cell"
            }
            magic::load $cell
        }
        default {
            input_error "layout: $path is neither a .mag nor a GDS file"
        }
    }
    if {[magic::cellname list self] ne $cell} {
        input_error "layout: Magic did not load $cell from $path"
    }

    # Magic turns a prBoundary shape read from GDS into the FIXED_BBOX
    # property, which flatten does not copy.
    set fixed [magic::property FIXED_BBOX]
    magic::snap internal
    magic::drc off
    magic::flatten bola__flat
    magic::load bola__flat
    if {[llength $fixed] == 4} {
        magic::property FIXED_BBOX $fixed
    }
    file mkdir $work
    set flat_file [file join $work bola__flat]
    magic::save $flat_file
    set flat [read_mag $flat_file.mag]

    set boundary {}
    if {[dict exists $flat properties FIXED_BBOX]} {
        set boundary [to_units $flat_file.mag 0 [dict get $flat properties FIXED_BBOX] [dict get $flat scale]]
    }

    # NETS OF THE PORT LABELS
    set nets {}
    set count 0
    foreach label [dict get $flat labels] {
        if {![dict get $label port] || [dict get $label layer] eq ""} continue
        set text [dict get $label text]
        set layer [dict get $label layer]
        lassign [dict get $label rect] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        if {[dict exists $nets $text $layer]
                && [bola::rects::contains [dict get $nets $text $layer] $x $y]} {
            continue
        }

        # Magic selects a net from one type, and the paint at a label on li1
        # may be a contact rather than li1 itself.
        set start ""
        foreach type [concat [dict get $label type] [dict get $material $layer]] {
            if {[dict exists $flat shapes $type]
                    && [bola::rects::contains [dict get $flat shapes $type] $x $y]} {
                set start $type
                break
            }
        }
        if {$start eq ""} continue
        magic::box values [microns $x] [microns $y] [microns $x] [microns $y]
        magic::select clear
        if {[catch {magic::select net $start}]} {
            continue
        }
        set net_file [file join $work bola__net[incr count]]
        magic::select save $net_file
        magic::select clear
        set net [read_mag $net_file.mag]

        # Magic also selects paint next to the box when none lies under it,
        # which for a label off its metal would be another net.
        set found [by_layer [dict get $net shapes]]
        if {![dict exists $found $layer]
                || ![bola::rects::contains [dict get $found $layer] $x $y]} {
            continue
        }
        dict for {net_layer rects} $found {
            if {[dict exists $nets $text $net_layer]} {
                set rects [bola::rects::normalize [concat [dict get $nets $text $net_layer] $rects]]
            }
            dict set nets $text $net_layer $rects
        }
    }
    magic::load bola__empty

    # Metal of a GDS that is only a pin shape is no drawn metal.
    set unjudged {}
    if {[string tolower [file extension $path]] ne ".mag"} {
        variable drawn_purpose
        set drawn [bola::gds::drawn $path $cell $drawn_purpose]
        set unjudged [dict get $drawn unjudged]
        if {[llength $unjudged] == 0} {
            dict for {text layers} $nets {
                dict for {layer rects} $layers {
                    if {[dict exists $drawn shapes $layer]} {
                        dict set nets $text $layer [bola::rects::intersect $rects [dict get $drawn shapes $layer]]
                    }
                }
            }
        }
    }

    return [dict create cell $cell file $path boundary $boundary \
        labels [dict get $flat labels] nets $nets unjudged $unjudged]
}
