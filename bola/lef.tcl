namespace eval bola::lef {
    variable path ""
    variable tokens {}
    variable lines {}
    variable count 0
    variable at 0
    variable line 0                 ;# line of the token last taken
    variable broken 0               ;# line of an unclosed string, or 0
    variable blocks {}              ;# open blocks, outermost first
    variable statement ""           ;# top-level statement being read
    variable known                  ;# numbers already converted, by places and token
    array set known {}

    variable classes {
        COVER {BUMP}
        RING {}
        BLOCK {BLACKBOX SOFT}
        PAD {INPUT OUTPUT INOUT POWER SPACER AREAIO}
        CORE {FEEDTHRU TIEHIGH TIELOW SPACER ANTENNACELL WELLTAP}
        ENDCAP {PRE POST TOPLEFT TOPRIGHT BOTTOMLEFT BOTTOMRIGHT}
    }
    variable orientations {N S E W FN FS FE FW}

    # A skipped statement that runs into one of these has lost its ;
    variable top_stops {MACRO LAYER VIA VIARULE SITE NONDEFAULTRULE UNITS
        PROPERTYDEFINITIONS MANUFACTURINGGRID BEGINEXT END}
    variable macro_stops {CLASS FOREIGN ORIGIN EEQ FIXEDMASK SIZE SYMMETRY SITE DENSITY PROPERTY PIN OBS END}
    variable pin_stops {DIRECTION USE SHAPE MUSTJOIN PROPERTY PORT END}
}

# ERRORS

proc bola::lef::fail {where message} {
    variable path
    return -code error -errorcode {BOLA INPUT} "lef: $path:$where: $message"
}

proc bola::lef::where {} {
    variable blocks
    return [join [lreverse $blocks] " of "]
}

proc bola::lef::ended {} {
    variable broken
    variable blocks
    variable statement
    variable lines
    if {$broken} {
        fail $broken "string has no closing quote"
    }
    set last [lindex $lines end]
    if {[llength $blocks]} {
        fail $last "ends inside [where]"
    }
    fail $last "ends inside the $statement statement"
}

# TOKENS

# CHUNKS is a list of {first_line text}, parts of the file in order.
proc bola::lef::tokenize {chunks} {
    variable tokens {}
    variable lines {}
    variable broken 0
    variable count
    variable at 0

    foreach chunk $chunks {
      lassign $chunk number data
      incr number -1
      foreach text [split $data \n] {
        incr number
        if {![regexp {[^ -~\t]|[^\s];|;[^\s]|[{}\\\[\]$"#()]} $text]} {
            # Plain ASCII with every ; apart from its neighbours and nothing
            # that a Tcl list quotes splits as a list does.
            set words $text
        } elseif {[string first # $text] < 0 && [string first \" $text] < 0} {
            set words [regexp -all -inline {;|[^\s;]+} $text]
        } else {
            set words {}
            foreach word [regexp -all -inline {"[^"]*"|"|#|;|[^\s;"#]+} $text] {
                if {$word eq "#"} {
                    break
                }
                if {$word eq "\""} {
                    set broken $number
                    break
                }
                lappend words $word
            }
        }
        # A point may stand in parentheses, which carry nothing.
        if {[string first ( $text] >= 0 || [string first ) $text] >= 0} {
            set words [lsearch -all -inline -not -regexp $words {^[()]$}]
        }
        if {[llength $words]} {
            lappend tokens {*}$words
            lappend lines {*}[lrepeat [llength $words] $number]
        }
        # Nothing after an unclosed string can be split reliably.
        if {$broken} {
            break
        }
      }
      if {$broken} {
          break
      }
    }
    set count [llength $tokens]
}

proc bola::lef::take {} {
    variable tokens
    variable lines
    variable count
    variable at
    variable line
    if {$at >= $count} {
        ended
    }
    set line [lindex $lines $at]
    set token [lindex $tokens $at]
    incr at
    return $token
}

proc bola::lef::peek {} {
    variable tokens
    variable at
    return [lindex $tokens $at]
}

proc bola::lef::expect {keyword {wanted ;}} {
    variable line
    set token [take]
    if {$token ne $wanted} {
        fail $line "$keyword: found $token where $wanted was expected"
    }
}

proc bola::lef::skip {keyword stops} {
    variable line
    while {[set token [take]] ne ";"} {
        if {$token in $stops} {
            fail $line "$keyword: found $token where ; was expected"
        }
    }
}

proc bola::lef::words {keyword stops} {
    variable line
    set words {}
    while {[set token [take]] ne ";"} {
        if {$token in $stops} {
            fail $line "$keyword: found $token where ; was expected"
        }
        lappend words $token
    }
    return $words
}

proc bola::lef::skip_block {name} {
    while 1 {
        if {[take] eq "END" && [peek] eq $name} {
            take
            return
        }
    }
}

proc bola::lef::push {block} {
    variable blocks
    lappend blocks $block
}

proc bola::lef::pop {} {
    variable blocks
    set blocks [lrange $blocks 0 end-1]
}

proc bola::lef::close_block {name} {
    variable line
    set got [take]
    if {$got ne $name} {
        fail $line "END $got does not close [where]"
    }
    pop
}

# NUMBERS
# Coordinates are kept as integers in 0.1 nm and areas in 1e-6 um2. Neither
# is ever rounded, so a half-grid shift survives the reading.

proc bola::lef::number {keyword token places} {
    variable known
    variable line
    if {[info exists known($places,$token)]} {
        return $known($places,$token)
    }
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)$} $token]} {
        fail $line "$keyword: $token is not a number"
    }
    set sign [string index $token 0]
    set digits [string trimleft $token +-]
    set dot [string first . $digits]
    if {$dot < 0} {
        set fraction ""
    } else {
        set fraction [string range $digits $dot+1 end]
        set digits [string range $digits 0 $dot-1]
    }
    if {[string length $fraction] > $places} {
        # Zeros past the last place are exact, as the kit writes six decimals.
        set extra [string range $fraction $places end]
        if {[string trimright $extra 0] eq ""} {
            set fraction [string range $fraction 0 [expr {$places - 1}]]
        }
    }
    if {[string length $fraction] > $places} {
        set kind [expr {$places == 4 ? "length" : "area"}]
        set most [expr {$places == 4 ? "fourth" : "sixth"}]
        fail $line "$keyword: $kind $token has a digit other than zero past the $most decimal"
    }
    append digits $fraction [string repeat 0 [expr {$places - [string length $fraction]}]]
    set digits [string trimleft $digits 0]
    if {$digits eq ""} {
        set digits 0
    } elseif {$sign eq "-"} {
        set digits -$digits
    }
    return [set known($places,$token) $digits]
}

# A length read before is taken from the cache without the two calls, as
# most coordinates of a library repeat.
proc bola::lef::length {keyword} {
    variable tokens
    variable lines
    variable count
    variable at
    variable line
    variable known
    if {$at < $count && [info exists known(4,[set token [lindex $tokens $at]])]} {
        set line [lindex $lines $at]
        incr at
        return $known(4,$token)
    }
    return [number $keyword [take] 4]
}

proc bola::lef::area {keyword} {
    return [number $keyword [take] 6]
}

proc bola::lef::whole {keyword} {
    variable line
    set token [take]
    if {![string is digit -strict $token]} {
        fail $line "$keyword: $token is not a whole number"
    }
    return $token
}

# SHARED STATEMENTS

proc bola::lef::size {} {
    set width [length SIZE]
    expect SIZE BY
    set height [length SIZE]
    expect SIZE
    return [list $width $height]
}

proc bola::lef::symmetry {} {
    variable line
    set axes {}
    while {[set token [take]] ne ";"} {
        if {$token ni {X Y R90}} {
            fail $line "SYMMETRY: $token is not X, Y or R90"
        }
        lappend axes $token
    }
    return $axes
}

proc bola::lef::orientation {keyword} {
    variable orientations
    variable line
    set token [take]
    if {$token ni $orientations} {
        fail $line "$keyword: $token is not an orientation"
    }
    return $token
}

# GEOMETRY

# RECT, POLYGON, PATH or VIA after its keyword, as a list of shapes: one, or
# one for each step of an ITERATE. EXTRAS holds what the last LAYER and WIDTH
# statements set. A VIA belongs to no layer of the cell, so it takes neither.
proc bola::lef::shape {word layer extras} {
    variable line
    variable tokens
    variable lines
    variable at
    variable known
    set start $line

    if {$word eq "VIA"} {
        set layer ""
        set extras {}
    } elseif {$layer eq ""} {
        fail $start "$word before any LAYER in [where]"
    }
    set shape [dict create layer $layer kind [string tolower $word] line $start]

    # ITERATE comes before MASK in a VIA and after it in the others.
    set iterate 0
    if {[peek] eq "ITERATE"} {
        take
        set iterate 1
    }
    if {[peek] eq "MASK"} {
        take
        dict set shape mask [whole MASK]
    }
    if {!$iterate && [peek] eq "ITERATE"} {
        take
        set iterate 1
    }

    switch -- $word {
        RECT {
            # Most RECTs are four lengths that the file has given before, and
            # these are taken at once.
            lassign [lrange $tokens $at [expr {$at + 4}]] a b c d end
            if {!$iterate && $end eq ";" && [info exists known(4,$a)] && [info exists known(4,$b)]
                    && [info exists known(4,$c)] && [info exists known(4,$d)]} {
                set points [list $known(4,$a) $known(4,$b) $known(4,$c) $known(4,$d)]
                incr at 4
                set line [lindex $lines [expr {$at - 1}]]
            } else {
                set points {}
                foreach corner {1 2 3 4} {
                    lappend points [length RECT]
                }
            }
        }
        POLYGON - PATH {
            set points {}
            while {[peek] ni {; DO}} {
                lappend points [length $word]
            }
            if {[llength $points] % 2} {
                fail $start "$word has an odd number of coordinates"
            }
            set least [expr {$word eq "POLYGON" ? 3 : 1}]
            if {[llength $points] < 2 * $least} {
                fail $start "$word has [expr {[llength $points] / 2}] points, at least $least [expr {$least == 1 ? {is} : {are}}] needed"
            }
        }
        VIA {
            set points [list [length VIA] [length VIA]]
            set via [take]
            if {$via in {; DO}} {
                fail $line "VIA: via name missing"
            }
            dict set shape via $via
        }
    }

    # DO columns BY rows STEP dx dy places copies of the shape.
    set steps {{0 0}}
    if {$iterate} {
        expect $word DO
        set columns [whole DO]
        expect $word BY
        set rows [whole BY]
        expect $word STEP
        set dx [length STEP]
        set dy [length STEP]
        set steps {}
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                lappend steps [list [expr {$column * $dx}] [expr {$row * $dy}]]
            }
        }
    }
    expect $word

    set shapes {}
    foreach step $steps {
        lassign $step dx dy
        set moved $points
        if {$dx != 0 || $dy != 0} {
            set moved {}
            foreach {x y} $points {
                lappend moved [expr {$x + $dx}] [expr {$y + $dy}]
            }
        }
        lappend shapes [dict merge [geometry_of $shape $moved $extras] $extras]
    }
    return $shapes
}

# The rects of one shape at POINTS. A PATH without a WIDTH of its own takes
# the layer's width, which only the technology LEF gives, so its rects are
# left empty here and the checks fill them.
proc bola::lef::geometry_of {shape points extras} {
    set rects {}
    set problem ""
    switch -- [dict get $shape kind] {
        rect {
            lassign $points x1 y1 x2 y2
            if {$x1 != $x2 && $y1 != $y2} {
                set rects [list [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                    [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]]
            }
        }
        polygon {
            lassign [bola::rects::polygon $points] rects problem
        }
        path {
            if {[dict exists $extras width]} {
                lassign [bola::rects::path $points [dict get $extras width]] rects problem
            }
        }
    }
    dict set shape points $points
    dict set shape rects $rects
    dict set shape slanted [expr {$problem ne ""}]
    dict set shape problem $problem
    return $shape
}

# Statements of a PORT or OBS up to its END. Returns {class shapes}.
proc bola::lef::geometry {kind} {
    variable line
    set class ""
    set layer ""
    set extras {}
    set shapes {}
    while 1 {
        set word [take]
        switch -- $word {
            LAYER {
                set layer [take]
                set extras {}
                if {[peek] eq "EXCEPTPGNET"} {
                    take
                    dict set extras exceptpgnet 1
                }
                if {[peek] in {SPACING DESIGNRULEWIDTH}} {
                    set rule [take]
                    dict set extras [string tolower $rule] [length $rule]
                }
                expect LAYER
            }
            RECT - POLYGON - PATH - VIA {
                lappend shapes {*}[shape $word $layer $extras]
            }
            WIDTH {
                dict set extras width [length WIDTH]
                expect WIDTH
            }
            CLASS {
                if {$kind ne "PORT"} {
                    fail $line "unknown statement CLASS in [where]"
                }
                set class [take]
                expect CLASS
            }
            END {
                return [list $class $shapes]
            }
            default {
                fail $line "unknown statement $word in [where]"
            }
        }
    }
}

# TECHNOLOGY BLOCKS

proc bola::lef::layer {name start} {
    push "LAYER $name"
    set layer [dict create line $start]
    while 1 {
        set word [take]
        switch -- $word {
            TYPE - DIRECTION {
                dict set layer [string tolower $word] [take]
                expect $word
            }
            PITCH - OFFSET {
                set x [length $word]
                set y $x
                if {[peek] ne ";"} {
                    set y [length $word]
                }
                expect $word
                dict set layer [string tolower $word] [list $x $y]
            }
            WIDTH {
                dict set layer width [length WIDTH]
                expect WIDTH
            }
            AREA {
                dict set layer area [area AREA]
                expect AREA
            }
            END {
                close_block $name
                return $layer
            }
            default {
                skip $word {END TYPE DIRECTION PITCH OFFSET}
            }
        }
    }
}

proc bola::lef::site {name start} {
    push "SITE $name"
    set site [dict create line $start symmetry {}]
    while 1 {
        set word [take]
        switch -- $word {
            CLASS {
                dict set site class [take]
                expect CLASS
            }
            SYMMETRY {
                dict set site symmetry [symmetry]
            }
            SIZE {
                dict set site size [size]
            }
            END {
                close_block $name
                return $site
            }
            default {
                skip $word {END CLASS SYMMETRY SIZE}
            }
        }
    }
}

# Only the shapes of a fixed via are kept. The parameters of a generated via
# and its other statements are skipped.
proc bola::lef::via {name start} {
    push "VIA $name"
    while {[peek] in {DEFAULT GENERATED TOPOFSTACKONLY}} {
        take
    }
    set layer ""
    set shapes {}
    while 1 {
        set word [take]
        switch -- $word {
            LAYER {
                set layer [take]
                expect LAYER
            }
            RECT - POLYGON {
                lappend shapes {*}[shape $word $layer {}]
            }
            END {
                close_block $name
                return [dict create shapes $shapes line $start]
            }
            default {
                skip $word {END LAYER RECT POLYGON}
            }
        }
    }
}

# MACROS

# Density values are read to the END of the block and not kept.
proc bola::lef::density {} {
    variable line
    set layer ""
    while 1 {
        set word [take]
        switch -- $word {
            LAYER {
                set layer [take]
                expect LAYER
            }
            RECT {
                if {$layer eq ""} {
                    fail $line "RECT before any LAYER in [where]"
                }
                foreach corner {1 2 3 4} {
                    length RECT
                }
                set value [take]
                if {![string is double -strict $value]} {
                    fail $line "RECT: density $value is not a number"
                }
                expect RECT
            }
            END {
                return
            }
            default {
                fail $line "unknown statement $word in [where]"
            }
        }
    }
}

proc bola::lef::class {} {
    variable classes
    variable line
    set words {}
    while {[set token [take]] ne ";"} {
        lappend words $token
        if {[llength $words] > 2} {
            break
        }
    }
    lassign $words main sub
    if {![dict exists $classes $main] || [llength $words] > 2
            || ([llength $words] == 2 && $sub ni [dict get $classes $main])} {
        fail $line "CLASS: [join $words] is not a macro class"
    }
    return $words
}

proc bola::lef::pin {name start} {
    variable line
    variable pin_stops
    push "PIN $name"
    set pin [dict create name $name line $start direction "" use "" shape ""]
    set antenna {}
    set ports {}
    set properties {}
    while 1 {
        set word [take]
        set here $line
        switch -glob -- $word {
            DIRECTION {
                set direction [take]
                if {$direction eq "OUTPUT" && [peek] eq "TRISTATE"} {
                    lappend direction [take]
                }
                expect DIRECTION
                dict set pin direction $direction
            }
            USE - SHAPE - MUSTJOIN - TAPERRULE - NETEXPR - SUPPLYSENSITIVITY - GROUNDSENSITIVITY {
                dict set pin [string tolower $word] [take]
                expect $word
            }
            ANTENNA* {
                if {[string match *AREA $word]} {
                    set value [area $word]
                } else {
                    set value [take]
                }
                set layer ""
                if {[peek] eq "LAYER"} {
                    take
                    set layer [take]
                }
                expect $word
                lappend antenna [list $word $value $layer]
            }
            PROPERTY {
                lappend properties [words PROPERTY $pin_stops]
            }
            PORT {
                push PORT
                lassign [geometry PORT] class shapes
                lappend ports [dict create class $class shapes $shapes line $here]
                pop
            }
            END {
                close_block $name
                break
            }
            default {
                fail $here "unknown statement $word in [where]"
            }
        }
    }
    dict set pin antenna $antenna
    dict set pin ports $ports
    dict set pin properties $properties
    return $pin
}

proc bola::lef::macro {name start} {
    variable line
    variable macro_stops
    push "MACRO $name"
    set macro [dict create name $name line $start]
    set symmetry {}
    set sites {}
    set properties {}
    set pins {}
    set obs {}
    while 1 {
        set word [take]
        set here $line
        switch -- $word {
            CLASS {
                dict set macro class [class]
            }
            FOREIGN {
                set structure [take]
                if {$structure eq ";"} {
                    fail $here "FOREIGN: structure name missing"
                }
                set point {}
                set orient N
                if {[peek] ne ";"} {
                    set x [length FOREIGN]
                    if {[peek] eq ";"} {
                        fail $here "FOREIGN: the point has one coordinate"
                    }
                    set point [list $x [length FOREIGN]]
                    if {[peek] ne ";"} {
                        set orient [orientation FOREIGN]
                    }
                }
                expect FOREIGN
                dict lappend macro foreign [dict create name $structure point $point \
                    orient $orient line $here]
            }
            EEQ {
                dict set macro eeq [take]
                expect EEQ
            }
            FIXEDMASK {
                expect FIXEDMASK
                dict set macro fixedmask 1
            }
            DENSITY {
                push DENSITY
                density
                pop
            }
            ORIGIN {
                set origin [list [length ORIGIN] [length ORIGIN]]
                expect ORIGIN
                dict set macro origin $origin
                dict set macro origin_line $here
            }
            SIZE {
                dict set macro size [size]
                dict set macro size_line $here
            }
            SYMMETRY {
                set symmetry [symmetry]
            }
            SITE {
                set site [take]
                if {[peek] ne ";"} {
                    length SITE
                    length SITE
                    orientation SITE
                    if {[peek] eq "DO"} {
                        take
                        whole DO
                        expect DO BY
                        whole DO
                        if {[peek] eq "STEP"} {
                            take
                            length STEP
                            length STEP
                        }
                    }
                }
                expect SITE
                lappend sites [list $site $here]
            }
            PROPERTY {
                lappend properties [words PROPERTY $macro_stops]
            }
            PIN {
                # A PIN given twice leaves only this MACRO unjudged.
                set pin_name [take]
                set pin [pin $pin_name $here]
                if {[dict exists $pins $pin_name]} {
                    if {![dict exists $macro error]} {
                        variable path
                        set first [dict get $pins $pin_name line]
                        dict set macro error "lef: $path:$here: PIN $pin_name is defined again in MACRO $name (first at line $first)"
                    }
                    continue
                }
                dict set pins $pin_name $pin
            }
            OBS {
                push OBS
                lappend obs {*}[lindex [geometry OBS] 1]
                pop
            }
            END {
                close_block $name
                break
            }
            default {
                fail $here "unknown statement $word in [where]"
            }
        }
    }
    dict set macro symmetry $symmetry
    dict set macro sites $sites
    dict set macro properties $properties
    dict set macro pins $pins
    dict set macro obs $obs
    return $macro
}

# FILE

proc bola::lef::parse {} {
    variable statement
    variable line
    variable at
    variable count
    variable broken
    variable top_stops

    set grid ""
    set layers {}
    set sites {}
    set vias {}
    set macros {}
    set library 0
    while {$at < $count} {
        set word [take]
        set here $line
        set statement $word
        switch -- $word {
            MANUFACTURINGGRID {
                set grid [length $word]
                expect $word
            }
            UNITS - PROPERTYDEFINITIONS - SPACING {
                push $word
                skip_block $word
                pop
            }
            VIARULE - NONDEFAULTRULE {
                set name [take]
                push "$word $name"
                skip_block $name
                pop
            }
            BEGINEXT {
                push $word
                while {[take] ne "ENDEXT"} {}
                pop
            }
            LAYER - SITE - VIA - MACRO {
                set name [take]
                set kind [string tolower $word]
                if {[dict exists [set ${kind}s] $name]} {
                    set first [dict get [set ${kind}s] $name line]
                    fail $here "$word $name is defined again (first at line $first)"
                }
                dict set ${kind}s $name [$kind $name $here]
            }
            END {
                set name [take]
                if {$name eq "LIBRARY"} {
                    set library 1
                    break
                }
                fail $here "END $name outside any block"
            }
            default {
                skip $word $top_stops
            }
        }
    }
    if {!$library && $broken} {
        fail $broken "string has no closing quote"
    }
    return [dict create grid $grid layers $layers sites $sites vias $vias macros $macros]
}

# SKIPPING MACROS

# Splits DATA into the chunks that the tokenizer reads, leaving out every
# MACRO that is not in WANTED. A skipped MACRO must still close with its own
# END, and its PIN, PORT, OBS and DENSITY blocks must nest. One that holds a
# quote or fails this is left in, for the parser to judge in full, and so is
# a MACRO that never ends, so that the file is reported as cut off.
proc bola::lef::chunks {data wanted} {
    if {$wanted eq "*"} {
        return [list [list 1 $data]]
    }
    set starts {}
    set names {}
    foreach {whole name} [regexp -all -indices -line -inline {^[ \t]*MACRO[ \t]+([^\s;]+)} $data] {
        lappend starts [lindex $whole 0]
        lappend names [string range $data {*}$name]
    }
    lappend starts [string length $data]

    # Each MACRO is looked for only up to the next one.
    set chunks {}
    set kept 0
    set line 1
    foreach macro $names start [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        if {$macro in $wanted} continue
        set segment [string range $data $start [expr {$next - 1}]]
        set at [string last "END $macro" $segment]
        if {$at < 0} continue
        set stop [string first \n $segment $at]
        if {$stop < 0} {
            set stop [string length $segment]
        }
        set last [string range $segment [string last \n $segment $at] $stop]
        if {[regexp -all -inline {[^\s#]+} [lindex [split $last #] 0]] ne [list END $macro]} continue
        set body [string range $segment 0 [expr {$stop - 1}]]
        if {[string first \" $body] >= 0 || ![nested $body]} continue

        set before [string range $data $kept [expr {$start - 1}]]
        lappend chunks [list $line $before]
        set text $before$body
        incr line [expr {[string length $text] - [string length [string map {\n {}} $text]]}]
        set kept [expr {$start + $stop}]
    }
    lappend chunks [list $line [string range $data $kept end]]
    return $chunks
}

# A line that is no plain list, or a block word glued to its ;, is not
# read here, so the MACRO is parsed in full.
proc bola::lef::nested {body} {
    set stack {}
    foreach text [lsearch -all -inline -glob [lrange [split $body \n] 1 end-1] {*[PEOD][IONB]*}] {
        if {[catch {lrange [lindex [split $text #] 0] 0 1} words]} {
            return 0
        }
        switch -- [lindex $words 0] {
            PIN {
                lappend stack [lindex $words 1]
            }
            PORT - OBS - DENSITY {
                lappend stack ""
            }
            END {
                if {[llength $stack] == 0 || [lindex $words 1] ne [lindex $stack end]} {
                    return 0
                }
                set stack [lrange $stack 0 end-1]
            }
            MACRO {
                return 0
            }
        }
    }
    return [expr {[llength $stack] == 0}]
}

# Reads FILE. With WANTED, a list of MACRO names, every other MACRO is
# skipped.
proc bola::lef::read {file {wanted *}} {
    variable path $file
    variable blocks {}
    variable statement ""

    if {![file exists $file]} {
        return -code error -errorcode {BOLA INPUT} "lef: $file: no such file"
    }
    if {![file isfile $file] || [catch {::open $file r} channel]} {
        return -code error -errorcode {BOLA INPUT} "lef: $file: cannot be read"
    }
    try {
        fconfigure $channel -encoding utf-8
        set data [::read $channel]
    } on error {} {
        return -code error -errorcode {BOLA INPUT} "lef: $file: cannot be read"
    } finally {
        ::close $channel
    }

    if {[string length $data] == 0} {
        return -code error -errorcode {BOLA INPUT} "lef: $file: the file is empty"
    }

    # The token lists of a library LEF are large, so they are freed on every way out.
    try {
        tokenize [chunks $data $wanted]
        variable count
        if {$count == 0} {
            return -code error -errorcode {BOLA INPUT} "lef: $file: the file holds no LEF statement"
        }
        set contents [parse]
    } finally {
        variable tokens {}
        variable lines {}
    }
    return [dict merge [dict create file $file] $contents]
}
