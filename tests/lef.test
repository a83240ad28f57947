package require tcltest
namespace import tcltest::*

source [file join $::root bola rects.tcl]
source [file join $::root bola lef.tcl]

proc lef_case {name} {
    return [file join $::root tests cases lef $name.lef]
}

# Writes TEXT to a scratch file and returns its path.
proc lef_write {name text} {
    set folder [file join $::root build tests lef]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc lef_text {name text} {
    return [lef_write $name.lef $text]
}

# A one-pin macro with STATEMENT in its pin, written under NAME.
proc lef_pin_with {name statement} {
    lef_text $name [string map [list @ $statement] {MACRO dp_one
  CLASS BLOCK ;
  SIZE 7.820 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    @
    PORT
      LAYER met2 ;
        RECT 3.310 0.835 3.590 1.205 ;
    END
  END A
END dp_one
}]
}

# A macro with one met1 OBS rectangle whose corners are written as COORDINATES.
proc lef_rect {name coordinates} {
    lef_text $name [string map [list @ $coordinates] {MACRO dp_one
  CLASS BLOCK ;
  SIZE 7.820 BY 2.720 ;
  OBS
    LAYER met1 ;
      RECT @ ;
  END
END dp_one
}]
}

proc lef_kit_file {kind name} {
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd $kind $name]
}

# The kit's library LEF is read once for all the tests that use it.
proc lef_library {} {
    global lef_library
    if {![info exists lef_library]} {
        set lef_library [bola::lef::read [lef_kit_file lef sky130_fd_sc_hd.lef]]
    }
    return $lef_library
}

proc lef_area {rects} {
    set total 0
    foreach rect $rects {
        lassign $rect xlo ylo xhi yhi
        incr total [expr {($xhi - $xlo) * ($yhi - $ylo)}]
    }
    return $total
}

proc lef_shoelace {points} {
    set count [llength $points]
    set twice 0
    for {set i 0} {$i < $count} {incr i 2} {
        set j [expr {($i + 2) % $count}]
        incr twice [expr {[lindex $points $i] * [lindex $points $j+1]
            - [lindex $points $j] * [lindex $points $i+1]}]
    }
    return [expr {abs($twice) / 2}]
}

proc lef_obs {path macro} {
    return [dict get [bola::lef::read $path] macros $macro obs]
}

# ANTENNA AREAS OF DR1

test lef-dr1-gate-area {ANTENNAGATEAREA 0.063000 of dp_and2 pin A reads as 63000} -body {
    dict get [bola::lef::read [file join $::root lef dp_and2.lef]] macros dp_and2 pins A antenna
} -result {{ANTENNAGATEAREA 63000 {}}}

test lef-dr1-diff-area {ANTENNADIFFAREA 0.437250 reads as 437250} -body {
    set path [lef_pin_with dr1_diff "ANTENNADIFFAREA 0.437250 ;"]
    dict get [bola::lef::read $path] macros dp_one pins A antenna
} -result {{ANTENNADIFFAREA 437250 {}}}

test lef-dr1-area-seven {an antenna area with seven decimals is refused} -body {
    set path [lef_pin_with dr1_seven "ANTENNAGATEAREA 0.0630001 ;"]
    bola::lef::read $path
} -returnCodes error -match glob -result {lef: */dr1_seven.lef:6: ANTENNAGATEAREA: area 0.0630001 has a digit other than zero past the sixth decimal}

test lef-dr1-length-five {a RECT corner with five decimals is refused} -body {
    bola::lef::read [lef_rect dr1_five "3.31005 0.835 3.59 1.205"]
} -returnCodes error -match glob -result {lef: */dr1_five.lef:6: RECT: length 3.31005 has a digit other than zero past the fourth decimal}

# UNITS

test lef-units-lengths {lengths convert exactly to 0.1 nm} -body {
    dict get [lindex [lef_obs [lef_rect units "0.005 -0.0025 3.31 7"] dp_one] 0] points
} -result {50 -25 33100 70000}

test lef-units-leading-dot {a length written as .5 converts} -body {
    dict get [lindex [lef_obs [lef_rect leading_dot ".5 0 1 1"] dp_one] 0] points
} -result {5000 0 10000 10000}

test lef-units-half-grid {a half-grid corner of four decimals is kept as written} -body {
    dict get [lindex [lef_obs [lef_rect half_grid "3.3125 0.835 3.59 1.205"] dp_one] 0] points
} -result {33125 8350 35900 12050}

test lef-units-trailing-zero {zeros past the fourth decimal are exact} -body {
    dict get [lindex [lef_obs [lef_rect trailing_zero "1.23450 0.835000 3.590000000 1.2050"] dp_one] 0] points
} -result {12345 8350 35900 12050}

test lef-units-trailing-nonzero {a digit other than zero after zeros past the fourth decimal is refused} -body {
    bola::lef::read [lef_rect trailing_nonzero "1.2345001 0.835 3.59 1.205"]
} -returnCodes error -match glob -result {lef: */trailing_nonzero.lef:6: RECT: length 1.2345001 has a digit other than zero past the fourth decimal}

test lef-units-area-trailing-zero {zeros past the sixth decimal of an area are exact} -body {
    set path [lef_pin_with area_zero "ANTENNAGATEAREA 0.06300000 ;"]
    dict get [bola::lef::read $path] macros dp_one pins A antenna
} -result {{ANTENNAGATEAREA 63000 {}}}

test lef-units-area-six {an area of six decimals converts to 1e-6 um2} -body {
    set path [lef_pin_with area_six "ANTENNAGATEAREA 0.000001 ;\n    ANTENNADIFFAREA 0.0561 ;"]
    dict get [bola::lef::read $path] macros dp_one pins A antenna
} -result {{ANTENNAGATEAREA 1 {}} {ANTENNADIFFAREA 56100 {}}}

test lef-units-layer-area-seven {a layer AREA with seven decimals is refused} -body {
    bola::lef::read [lef_text layer_area "LAYER met1\n  TYPE ROUTING ;\n  AREA 0.0830001 ;\nEND met1\n"]
} -returnCodes error -match glob -result {lef: */layer_area.lef:3: AREA: area 0.0830001 has a digit other than zero past the sixth decimal}

test lef-units-exponent {a length with an exponent is no number} -body {
    bola::lef::read [lef_rect exponent "1e-3 0 1 1"]
} -returnCodes error -match glob -result {lef: */exponent.lef:6: RECT: 1e-3 is not a number}

test lef-units-two-points {a length with two decimal points is no number} -body {
    bola::lef::read [lef_rect two_points "0 0.1.2 1 1"]
} -returnCodes error -match glob -result {lef: */two_points.lef:6: RECT: 0.1.2 is not a number}

# KIT FILES

test lef-kit-library-or4 {or4_1 of the kit's library LEF has its size, site and li1 pins} -body {
    set macro [dict get [lef_library] macros sky130_fd_sc_hd__or4_1]
    set layers {}
    foreach name {A B C D X} {
        foreach port [dict get $macro pins $name ports] {
            foreach shape [dict get $port shapes] {
                lappend layers [dict get $shape layer]
            }
        }
    }
    list [dict get $macro class] [dict get $macro size] [lindex [dict get $macro sites] 0 0] \
        [dict keys [dict get $macro pins]] [lsort -unique $layers]
} -result {CORE {27600 27200} unithd {A B C D VGND VNB VPB VPWR X} li1}

test lef-kit-library-abutment {the or4_1 rails carry SHAPE ABUTMENT and the wells do not} -body {
    set pins [dict get [lef_library] macros sky130_fd_sc_hd__or4_1 pins]
    lmap name {VGND VPWR VNB VPB} {dict get $pins $name shape}
} -result {ABUTMENT ABUTMENT {} {}}

test lef-kit-library-count {every macro of the kit's library LEF is read} -body {
    dict size [dict get [lef_library] macros]
} -result 437

test lef-kit-tech {the kit's technology LEF gives grid, area, pitch, site and vias} -body {
    set tech [bola::lef::read [lef_kit_file techlef sky130_fd_sc_hd__nom.tlef]]
    set via [dict get $tech vias M1M2_PR shapes]
    list [dict get $tech grid] [dict get $tech layers met2 area] [dict get $tech layers li1 pitch] \
        [dict get $tech sites unithd size] [lmap shape $via {dict get $shape layer}] \
        [dict get [lindex $via 0] rects]
} -result {50 67600 {4600 3400} {4600 27200} {via met1 met2} {{-750 -750 750 750}}}

# OUR LEFS

test lef-slice-dp-and2 {the committed dp_and2 LEF reads with its six-decimal areas} -body {
    set macro [dict get [bola::lef::read [file join $::root lef dp_and2.lef]] macros dp_and2]
    list [dict get $macro class] [dict get $macro origin] [dict get $macro size] \
        [dict keys [dict get $macro pins]] [dict get $macro pins Y antenna] \
        [llength [dict get $macro obs]]
} -result {BLOCK {0 0} {40800 27200} {A B CLK Y VDD VSS} {{ANTENNAGATEAREA 420000 {}} {ANTENNADIFFAREA 365400 {}}} 31}

test lef-committed-all {every committed LEF reads and holds its own macro} -body {
    set wrong {}
    foreach path [lsort [glob -directory [file join $::root lef] *.lef]] {
        set macros [dict keys [dict get [bola::lef::read $path] macros]]
        if {$macros ne [file rootname [file tail $path]]} {
            lappend wrong [file tail $path]
        }
    }
    set wrong
} -result {}

# GARBLED AND MISSING INPUT

test lef-cut-macro {a file cut off inside a MACRO names it} -body {
    bola::lef::read [lef_case cut_macro]
} -returnCodes error -result "lef: [lef_case cut_macro]:6: ends inside MACRO dp_cut"

test lef-cut-pin {a file cut off inside a PIN names it} -body {
    bola::lef::read [lef_case cut_pin]
} -returnCodes error -result "lef: [lef_case cut_pin]:7: ends inside PIN A of MACRO dp_cut"

test lef-cut-port {a file cut off inside a RECT of a PORT names the PORT} -body {
    bola::lef::read [lef_case cut_port]
} -returnCodes error -result "lef: [lef_case cut_port]:10: ends inside PORT of PIN A of MACRO dp_cut"

test lef-rect-word {a word among the corners of a RECT is refused} -body {
    bola::lef::read [lef_case rect_word]
} -returnCodes error -result "lef: [lef_case rect_word]:6: RECT: abc is not a number"

test lef-unknown-statement {an unknown statement inside a MACRO is refused} -body {
    bola::lef::read [lef_case unknown_statement]
} -returnCodes error -result "lef: [lef_case unknown_statement]:3: unknown statement SOURCE in MACRO dp_bad"

test lef-wrong-end {END with another macro name is refused} -body {
    bola::lef::read [lef_case wrong_end]
} -returnCodes error -result "lef: [lef_case wrong_end]:4: END dp_and3 does not close MACRO dp_and2"

test lef-wrong-pin-end {END with another pin name is refused} -body {
    bola::lef::read [lef_case wrong_pin_end]
} -returnCodes error -result "lef: [lef_case wrong_pin_end]:10: END B does not close PIN A of MACRO dp_bad"

test lef-rect-before-layer {a RECT before any LAYER is refused} -body {
    bola::lef::read [lef_case rect_before_layer]
} -returnCodes error -result "lef: [lef_case rect_before_layer]:5: RECT before any LAYER in OBS of MACRO dp_bad"

test lef-missing-file {a missing file is named} -body {
    bola::lef::read [lef_case nokit]
} -returnCodes error -result "lef: [lef_case nokit]: no such file"

test lef-folder {a folder in place of a file cannot be read} -body {
    bola::lef::read [file join $::root tests cases lef]
} -returnCodes error -result "lef: [file join $::root tests cases lef]: cannot be read"

test lef-duplicate-pin {a PIN written twice in one MACRO marks that MACRO and keeps the first} -body {
    set macro [dict get [bola::lef::read [lef_case duplicate_pin]] macros dp_bad]
    list [dict get $macro error] [dict keys [dict get $macro pins]] \
        [dict get [lindex [dict get [lindex [dict get $macro pins A ports] 0] shapes] 0] points]
} -result [list "lef: [lef_case duplicate_pin]:11: PIN A is defined again in MACRO dp_bad (first at line 4)" A {33100 8350 35900 12050}]

test lef-duplicate-macro {a MACRO written twice is refused} -body {
    bola::lef::read [lef_case duplicate_macro]
} -returnCodes error -result "lef: [lef_case duplicate_macro]:5: MACRO dp_bad is defined again (first at line 1)"

test lef-missing-semicolon {a pin statement without its ; is refused} -body {
    bola::lef::read [lef_case missing_semicolon]
} -returnCodes error -result "lef: [lef_case missing_semicolon]:7: USE: found ANTENNAGATEAREA where ; was expected"

test lef-skipped-semicolon {a skipped layer statement without its ; is refused at the END} -body {
    bola::lef::read [lef_text skipped "LAYER li1\n  TYPE ROUTING ;\n  THICKNESS 0.1\nEND li1\n"]
} -returnCodes error -match glob -result {lef: */skipped.lef:4: THICKNESS: found END where ; was expected}

test lef-path-in-obs {a PATH in OBS of WIDTH 0.14 reaches 0.07 past both ends} -body {
    set shape [lindex [lef_obs [lef_case path_in_obs] dp_bad] 0]
    list [dict get $shape kind] [dict get $shape points] [dict get $shape rects] [dict get $shape slanted]
} -result {path {5000 5000 25000 5000} {{4300 4300 25700 5700}} 0}

test lef-open-string {a string without its closing quote is refused} -body {
    bola::lef::read [lef_text open_string "VERSION 5.7 ;\nBUSBITCHARS \"\[\] ;\n"]
} -returnCodes error -match glob -result {lef: */open_string.lef:2: string has no closing quote}

test lef-error-code {an input error carries the code BOLA INPUT} -body {
    catch {bola::lef::read [lef_case rect_word]} message options
    dict get $options -errorcode
} -result {BOLA INPUT}

test lef-empty {an empty LEF is named as empty} -body {
    bola::lef::read [lef_text empty ""]
} -returnCodes error -match glob -result {lef: */empty.lef: the file is empty}

# POLYGONS

test lef-polygon-l {an L is cut into two rectangles of its own area} -body {
    set shape [lindex [lef_obs [lef_case polygons] dp_polygons] 0]
    set rects [dict get $shape rects]
    list $rects [expr {[lef_area $rects] == [lef_shoelace [dict get $shape points]]}] [dict get $shape slanted]
} -result {{{0 0 4000 2000} {0 2000 2000 4000}} 1 0}

test lef-polygon-clockwise {the L written clockwise gives the same rectangles} -body {
    set obs [lef_obs [lef_case polygons] dp_polygons]
    expr {[dict get [lindex $obs 0] rects] eq [dict get [lindex $obs 1] rects]}
} -result 1

test lef-polygon-u {a U is cut into three rectangles of its own area} -body {
    set shape [lindex [lef_obs [lef_case polygons] dp_polygons] 2]
    set rects [dict get $shape rects]
    list $rects [expr {[lef_area $rects] == [lef_shoelace [dict get $shape points]]}]
} -result {{{0 0 6000 2000} {0 2000 2000 4000} {4000 2000 6000 4000}} 1}

test lef-polygon-slanted {a polygon with a slanted edge is kept but not cut} -body {
    set shape [lindex [lef_obs [lef_case polygons] dp_polygons] 3]
    list [dict get $shape slanted] [dict get $shape rects] [dict get $shape points]
} -result {1 {} {0 0 4000 0 4000 2000 2000 4000}}

test lef-polygon-mask {a POLYGON MASK keeps its mask and negative corners} -body {
    set shape [lindex [lef_obs [lef_case polygons] dp_polygons] 4]
    set rects [dict get $shape rects]
    list [dict get $shape layer] [dict get $shape mask] $rects \
        [expr {[lef_area $rects] == [lef_shoelace [dict get $shape points]]}]
} -result {met2 2 {{1000 -1000 3000 1000} {2000 1000 3000 3000}} 1}

test lef-polygon-three {a triangle is read and kept as a slanted shape} -body {
    set shape [lindex [lef_obs [lef_case polygon_three] dp_bad] 0]
    list [dict get $shape rects] [dict get $shape slanted] [dict get $shape problem]
} -result {{} 1 {polygon with a slanted edge}}

test lef-polygon-two {a polygon of two points is refused} -body {
    bola::lef::read [lef_text polygon_two "MACRO dp_one\n  OBS\n    LAYER met1 ;\n      POLYGON 0 0 1 1 ;\n  END\nEND dp_one\n"]
} -returnCodes error -match glob -result {lef: */polygon_two.lef:4: POLYGON has 2 points, at least 3 are needed}

# TOKENS AND STATEMENTS

test lef-syntax-negative {negative and glued numbers read in ORIGIN and SIZE} -body {
    set macro [dict get [bola::lef::read [lef_case syntax]] macros dp_syntax]
    list [dict get $macro origin] [dict get $macro size] [dict get $macro size_line]
} -result {{-4600 -25} {9200 27200} 18}

test lef-syntax-comment {a comment after a MACRO name and after a ; is dropped} -body {
    set macro [dict get [bola::lef::read [lef_case syntax]] macros dp_syntax]
    list [dict get $macro name] [dict get $macro line] [dict get $macro symmetry]
} -result {dp_syntax 14 {X Y R90}}

test lef-syntax-quoted {a quoted string holding ; and # is one token} -body {
    set lef [bola::lef::read [lef_case syntax]]
    list [dict get $lef macros dp_syntax properties] [dict get $lef layers met1]
} -result {{{note {"a ; inside # quotes"}}} {line 7 type ROUTING pitch {3400 3400}}}

test lef-syntax-macro {FOREIGN, CLASS and both forms of SITE are kept} -body {
    set macro [dict get [bola::lef::read [lef_case syntax]] macros dp_syntax]
    list [dict get $macro foreign] [dict get $macro class] [dict get $macro sites]
} -result {{{name dp_syntax point {0 0} orient N line 16}} CORE {{unithd 20} {unithd 21}}}

test lef-syntax-pin {a pin keeps its direction list, antenna layer and port shapes} -body {
    set pin [dict get [bola::lef::read [lef_case syntax]] macros dp_syntax pins A]
    set port [lindex [dict get $pin ports] 0]
    list [dict get $pin direction] [dict get $pin antenna] [dict get $port class] \
        [lmap shape [dict get $port shapes] {dict get $shape kind}] \
        [dict get [lindex [dict get $port shapes] 1] via] [dict get [lindex [dict get $port shapes] 1] points]
} -result {{OUTPUT TRISTATE} {{ANTENNAPARTIALMETALAREA 500000 met1} {ANTENNAMODEL OXIDE1 {}}} CORE {rect via} M1M2_PR {1000 2000}}

test lef-syntax-rect {a RECT keeps its corners as written and its normal form} -body {
    set shape [lindex [dict get [bola::lef::read [lef_case syntax]] macros dp_syntax obs] 0]
    list [dict get $shape points] [dict get $shape rects] [dict get $shape spacing]
} -result {{4000 3000 2000 1000} {{2000 1000 4000 3000}} 1400}

test lef-syntax-library-end {nothing after END LIBRARY is read} -body {
    dict keys [dict get [bola::lef::read [lef_case syntax]] macros]
} -result dp_syntax

# MAGIC

test lef-magic-loads {the reader loads and reads dp_and2 inside Magic} -body {
    set script [lef_write magic_load.tcl [format {
source %s
source %s
set macro [dict get [bola::lef::read %s] macros dp_and2]
puts "size [dict get $macro size]"
quit -noprompt
} [file join $::root bola rects.tcl] [file join $::root bola lef.tcl] [file join $::root lef dp_and2.lef]]]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1]
    regexp -line -inline {^size .*$} $output
} -result {{size 40800 27200}}

# SKIPPED MACROS
# Only the MACROs asked for are parsed. A skipped one must still end with its
# own END and nest its blocks, or it is parsed in full and judged.

proc lef_two {name first} {
    lef_text $name "$first
MACRO dp_two
  CLASS BLOCK ;
  SIZE 1.020 BY 2.720 ;
END dp_two
END LIBRARY
"
}

# TOKENS
# A plain line is split as a Tcl list, and any other by the word pattern;
# both must give the same tokens and lines.

test lef-tokens-forms {plain lines, a ; against a word, a tab, a comment, a string and braces} -body {
    bola::lef::tokenize [list [list 7 "RECT 1 2 3 4 ;\nEND;\n\tLAYER  met1 ;\nSIZE 1 BY 2 ; # note\nPROPERTY a \"b c\" ;\nX {y} \\z ;"]]
    list $bola::lef::tokens $bola::lef::lines
} -result {{RECT 1 2 3 4 {;} END {;} LAYER met1 {;} SIZE 1 BY 2 {;} PROPERTY a {"b c"} {;} X {{y}} {\z} {;}} {7 7 7 7 7 7 8 8 9 9 9 10 10 10 10 10 11 11 11 11 12 12 12 12}}

# Most RECTs repeat lengths read before, and are taken at once.
test lef-rect-repeated {a RECT of lengths read before reads as the first did, with its own line} -body {
    set path [lef_text rect_repeated {MACRO dp_one
  CLASS BLOCK ;
  SIZE 7.820 BY 2.720 ;
  OBS
    LAYER met1 ;
      RECT 3.59 1.205 3.31 0.835 ;
      RECT 3.59 1.205 3.31 0.835 ;
      RECT MASK 1 3.59 1.205 3.31 0.835 ;
  END
END dp_one
}]
    lmap shape [lef_obs $path dp_one] {list [dict get $shape line] [dict get $shape points] [dict get $shape rects] [dict exists $shape mask]}
} -result {{6 {35900 12050 33100 8350} {{33100 8350 35900 12050}} 0} {7 {35900 12050 33100 8350} {{33100 8350 35900 12050}} 0} {8 {35900 12050 33100 8350} {{33100 8350 35900 12050}} 1}}

test lef-rect-repeated-open {a RECT of lengths read before without its ; is refused} -body {
    bola::lef::read [lef_text rect_repeated_open {MACRO dp_one
  CLASS BLOCK ;
  SIZE 7.820 BY 2.720 ;
  OBS
    LAYER met1 ;
      RECT 3.59 1.205 3.31 0.835 ;
      RECT 3.59 1.205 3.31 0.835
  END
END dp_one
}]
} -returnCodes error -match glob -result {lef: */rect_repeated_open.lef:8: RECT: found END where ; was expected}

test lef-skip-only-asked {a MACRO not asked for is skipped, and the one asked keeps its line numbers} -body {
    set path [lef_two skip_good "MACRO dp_one\n  CLASS BLOCK ;\n  SIZE 7.820 BY 2.720 ;\nEND dp_one"]
    set lef [bola::lef::read $path dp_two]
    list [dict keys [dict get $lef macros]] [dict get $lef macros dp_two line] [dict get $lef macros dp_two size]
} -result {dp_two 5 {10200 27200}}

test lef-skip-same-macro {the asked MACRO of the kit's library reads the same as in a whole read} -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set alone [bola::lef::read $path sky130_fd_sc_hd__mux2_1]
    set whole [bola::lef::read $path]
    list [dict size [dict get $alone macros]] \
        [expr {[dict get $alone macros sky130_fd_sc_hd__mux2_1] eq [dict get $whole macros sky130_fd_sc_hd__mux2_1]}]
} -result {1 1}

test lef-skip-cut {a file cut off inside a skipped MACRO is still an input error} -body {
    set path [lef_text skip_cut "MACRO dp_one\n  CLASS BLOCK ;\n  PIN A\n    DIRECTION INPUT ;\n"]
    bola::lef::read $path dp_two
} -returnCodes error -match glob -result "lef: *skip_cut.lef:4: ends inside PIN A of MACRO dp_one"

test lef-skip-wrong-pin-end {a skipped MACRO whose PIN ends with another name is parsed and refused} -body {
    set channel [open [lef_case wrong_pin_end]]
    set text [string trimright [read $channel]]
    close $channel
    bola::lef::read [lef_two skip_pin_end $text] dp_two
} -returnCodes error -match glob -result "lef: *skip_pin_end.lef:10: END B does not close PIN A of MACRO dp_bad"

test lef-skip-quote {a skipped MACRO with a quoted string is parsed in full} -body {
    set path [lef_two skip_quote "MACRO dp_one\n  CLASS BLOCK ;\n  PROPERTY note \"END dp_one\" ;\n  SIZE 7.820 BY 2.720 ;\nEND dp_one"]
    lsort [dict keys [dict get [bola::lef::read $path dp_two] macros]]
} -result {dp_one dp_two}

test lef-skip-unknown {an unknown statement in a skipped MACRO is not parsed} -body {
    dict keys [dict get [bola::lef::read [lef_two skip_unknown [string trimright [read [set channel [open [lef_case unknown_statement]]]][close $channel]]] dp_two] macros]
} -result {dp_two}

# LEF 5.8 STATEMENTS OF A MACRO

proc lef_macro_with {name macro_lines obs_lines} {
    lef_text $name [string map [list @M $macro_lines @O $obs_lines] {MACRO dp_one
  CLASS BLOCK ;
  @M
  SIZE 7.820 BY 2.720 ;
  OBS
    @O
  END
END dp_one
}]
}

test lef-iterate-rect {RECT ITERATE places columns before rows} -body {
    set path [lef_macro_with iterate "" "LAYER met1 ;\n      RECT ITERATE 0 0 0.1 0.1 DO 2 BY 2 STEP 0.5 1 ;"]
    lmap shape [lef_obs $path dp_one] {dict get $shape rects}
} -result {{{0 0 1000 1000}} {{5000 0 6000 1000}} {{0 10000 1000 11000}} {{5000 10000 6000 11000}}}

test lef-iterate-mask {RECT MASK ITERATE and VIA ITERATE MASK are read} -body {
    set path [lef_macro_with iterate_mask "" "LAYER met1 ;\n      RECT MASK 1 ITERATE 0 0 0.1 0.1 DO 1 BY 2 STEP 0 1 ;\n      VIA ITERATE MASK 031 1 1 M1M2_PR DO 2 BY 1 STEP 0.5 0 ;"]
    lmap shape [lef_obs $path dp_one] {list [dict get $shape kind] [dict get $shape points]}
} -result {{rect {0 0 1000 1000}} {rect {0 10000 1000 11000}} {via {10000 10000}} {via {15000 10000}}}

test lef-iterate-no-step {ITERATE without its DO pattern is refused} -body {
    bola::lef::read [lef_macro_with iterate_bad "" "LAYER met1 ;\n      RECT ITERATE 0 0 0.1 0.1 ;"]
} -returnCodes error -match glob -result {lef: */iterate_bad.lef:7: RECT: found ; where DO was expected}

test lef-path-polygon-iterate {PATH and POLYGON ITERATE are read} -body {
    set path [lef_macro_with path_iterate "" "LAYER met1 ;\n      WIDTH 0.2 ;\n      PATH ITERATE 0 0 1 0 DO 1 BY 2 STEP 0 1 ;"]
    lmap shape [lef_obs $path dp_one] {dict get $shape rects}
} -result {{{-1000 -1000 11000 1000}} {{-1000 9000 11000 11000}}}

test lef-path-no-width {a PATH before any WIDTH keeps its points and leaves its rects to the checks} -body {
    set path [lef_macro_with path_bare "" "LAYER met1 ;\n      PATH 0 0 1 0 ;"]
    set shape [lindex [lef_obs $path dp_one] 0]
    list [dict get $shape points] [dict get $shape rects] [dict exists $shape width]
} -result {{0 0 10000 0} {} 0}

test lef-parentheses {points in parentheses read as without} -body {
    set path [lef_macro_with parentheses "ORIGIN ( 0 0 ) ;\n  FOREIGN dp_one ( 0.1 0 ) N ;" "LAYER met1 ;\n      RECT ( 0 0 ) ( 0.1 0.2 ) ;"]
    set macro [dict get [bola::lef::read $path] macros dp_one]
    list [dict get $macro origin] [dict get [lindex [dict get $macro foreign] 0] point] \
        [dict get [lindex [dict get $macro obs] 0] rects]
} -result {{0 0} {1000 0} {{0 0 1000 2000}}}

test lef-macro-statements {FIXEDMASK, EEQ and DENSITY are read} -body {
    set path [lef_macro_with statements "FIXEDMASK ;\n  EEQ dp_two ;\n  DENSITY\n    LAYER met1 ;\n      RECT 0 0 1 1 40.5 ;\n  END" "LAYER met1 ;\n      RECT 0 0 0.1 0.1 ;"]
    set macro [dict get [bola::lef::read $path] macros dp_one]
    list [dict get $macro fixedmask] [dict get $macro eeq] [llength [dict get $macro obs]]
} -result {1 dp_two 1}

test lef-density-garbled {a DENSITY value that is no number is refused} -body {
    bola::lef::read [lef_macro_with density_bad "DENSITY\n    LAYER met1 ;\n      RECT 0 0 1 1 high ;\n  END" ""]
} -returnCodes error -match glob -result {lef: */density_bad.lef:5: RECT: density high is not a number}

test lef-foreign-one-coordinate {a FOREIGN point with one coordinate is refused} -body {
    bola::lef::read [lef_macro_with foreign_half "FOREIGN dp_one 0.1 ;" ""]
} -returnCodes error -match glob -result {lef: */foreign_half.lef:3: FOREIGN: the point has one coordinate}

test lef-foreign-twice {every FOREIGN of a MACRO is kept} -body {
    set path [lef_macro_with foreign_twice "FOREIGN dp_one ;\n  FOREIGN dp_two 1 2 FN ;" ""]
    lmap statement [dict get [bola::lef::read $path] macros dp_one foreign] {
        list [dict get $statement name] [dict get $statement point] [dict get $statement orient]
    }
} -result {{dp_one {} N} {dp_two {10000 20000} FN}}

test lef-only-comments {a LEF of comments only holds no statement} -body {
    bola::lef::read [lef_text comments "# VERSION 5.8 ;\n\n"]
} -returnCodes error -match glob -result {lef: */comments.lef: the file holds no LEF statement}
