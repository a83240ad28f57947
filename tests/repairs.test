package require tcltest
namespace import tcltest::*

# Inputs that release 1 misjudged, each with a control where the rule
# applies the other way. The LEF edits are patches in tests/cases/bola/, and
# the layout edits are made here from the built cells.
namespace eval repairs {
    variable work [file join $::root build tests repairs]
    variable cases [file join $::root tests cases bola]
    variable summary "run: pins, boundary, class, grid, area; not run: obs, access, mustjoin, antenna, abutment, wells (release 2)"
    variable kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    file delete -force $work
    file mkdir $work
}

# Runs bin/bola from the project's root and returns {status output}.
proc repairs::bola {args} {
    variable work
    set status 0
    set here [pwd]
    cd $::root
    try {
        if {[catch {exec env TMPDIR=$work [file join $::root bin bola] {*}$args 2>@1} output options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
            regsub {\nchild process exited abnormally$} $output {} output
        }
    } finally {
        cd $here
    }
    return [list $status $output]
}

# The status and the report without the summary line, each line without the
# layout it names
proc repairs::verdict {result} {
    lassign $result status output
    set lines [lrange [split $output \n] 0 end-1]
    return [list $status [lmap line $lines {regsub {^\S+: ((pins|boundary|class|grid|area) )} $line {\1}}]]
}

# A copy of the committed LEFs with the case's patch applied; returns the
# folder.
proc repairs::patched {name} {
    variable work
    variable cases
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root lef] [file join $folder lef]
    exec patch -s -p1 -d $folder < [file join $cases $name.patch]
    return $folder
}

proc repairs::lef {name {cell dp_and2}} {
    return [file join [patched $name] lef $cell.lef]
}

proc repairs::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

proc repairs::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc repairs::gds_edit {output args} {
    variable work
    set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    exec $python [file join $::root tests gds_edit.py] edit \
        [file join $::root build gds dp_and2.gds] [file join $work $output] dp_and2 {*}$args
    return [file join $work $output]
}

set and2_gds build/gds/dp_and2.gds
set and2_mag build/mag/dp_and2.mag

# 1. TRIANGLES

test repairs-triangle {a triangle in a PORT is not judged and the rest is, a triangle in OBS is read} -body {
    repairs::verdict [repairs::bola $and2_gds [repairs::lef triangle]]
} -result {1 {{pins dp_and2 A/met2: polygon with a slanted edge, so the shape is not judged at (2.07, 0.835)}}}

test repairs-rectilinear {the same pin and OBS as rectilinear polygons are judged and clean} -body {
    repairs::verdict [repairs::bola $and2_gds [repairs::lef rectilinear]]
} -result {0 {}}

# 2. FIXEDMASK, EEQ AND DENSITY

test repairs-macro-statements {FIXEDMASK, EEQ and DENSITY in a MACRO are read} -body {
    repairs::verdict [repairs::bola $and2_gds [repairs::lef macro_statements]]
} -result {0 {}}

test repairs-unknown-statement {a statement that LEF does not define stays an input error naming its line} -body {
    set lef [repairs::lef unknown_statement]
    repairs::verdict [repairs::bola $and2_gds $lef]
} -result [list 2 [list "bola: error: dp_and2 ($and2_gds): lef: [file join $repairs::work unknown_statement lef dp_and2.lef]:8: unknown statement FIXEDMASKS in MACRO dp_and2"]]

# 3. PATH AND ITERATE

test repairs-path-iterate {a PATH in OBS and a RECT ITERATE in a PORT are read and judged} -body {
    repairs::verdict [repairs::bola $and2_gds [repairs::lef path_iterate]]
} -result {0 {}}

# The second RECT lies at x 2.35 to 2.49, right of the pad (2.07 to 2.35).
# Each RECT is 0.14 x 0.37 = 0.0518 um², and the one on the pad is half its
# 0.28 um width.
test repairs-iterate-off {an ITERATE step that puts a copy off the pad is reported} -body {
    repairs::verdict [repairs::bola $and2_gds [repairs::lef iterate_off]]
} -result {1 {{pins dp_and2 A/met2: PIN has 0.0518 um² off the drawn met2 of net A at (2.35, 0.835)} {pins dp_and2 A/met2: PIN reaches 0.0518 um² past the port labels of A on met2 at (2.35, 0.835)} {pins dp_and2 A/met2: PIN is 0.14 um across the wire at the label, the drawn wire 0.28 um at (2.21, 1.02)} {area dp_and2 A/met2: pin piece of 0.0518 um² is under the met2 AREA of 0.0676 um² at (2.07, 0.835)} {area dp_and2 A/met2: pin piece of 0.0518 um² is under the met2 AREA of 0.0676 um² at (2.35, 0.835)}}}

# 4. A PIN NAME REPEATED

# A library of dp_or4 and dp_and2, with dp_or4 as FOLDER's LEF gives it
proc repairs::library {folder} {
    set text "VERSION 5.7 ;\n"
    foreach cell {dp_or4 dp_and2} {
        set lef [read [file join $folder lef $cell.lef]]
        set first [string first "MACRO $cell" $lef]
        set last [string first "END $cell\n" $lef]
        append text [string range $lef $first [expr {$last + [string length "END $cell"]}]] \n
    }
    append text "END LIBRARY\n"
    return [write [file join $folder library.lef] $text]
}

proc repairs::pair_list {name library} {
    variable work
    return [write [file join $work $name.list] \
        "build/gds/dp_or4.gds $library\nbuild/gds/dp_and2.gds $library\n"]
}

test repairs-repeated-pin {a MACRO that repeats a PIN is an input error and its neighbour is judged} -body {
    set folder [repairs::patched repeated_pin]
    set library [repairs::library $folder]
    set result [repairs::bola --list [repairs::pair_list repeated $library]]
    list [repairs::verdict $result] [lindex [split [lindex $result 1] \n] end]
} -result [list [list 2 [list "bola: error: dp_or4 (build/gds/dp_or4.gds): lef: [file join $repairs::work repeated_pin library.lef]:16: PIN A is defined again in MACRO dp_or4 (first at line 7)"]] \
    "bola: 0 findings in 2 cells, 1 cell not judged (input error); $repairs::summary"]

test repairs-repeated-pin-control {the same library without the repeated PIN judges both cells} -body {
    set folder [file join $repairs::work library]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root lef] [file join $folder lef]
    repairs::bola --list [repairs::pair_list unrepeated [repairs::library $folder]]
} -result [list 0 "bola: 0 findings in 2 cells; $repairs::summary"]

# 5. DECIMALS

test repairs-six-decimals {lengths with six decimals, zeros past the fourth, are exact} -body {
    set lef [repairs::lef six_decimals]
    list [repairs::verdict [repairs::bola $and2_gds $lef]] [repairs::verdict [repairs::bola $and2_mag $lef]]
} -result {{0 {}} {0 {}}}

test repairs-five-decimals {a fifth decimal other than zero stays an input error} -body {
    repairs::verdict [repairs::bola $and2_gds [repairs::lef five_decimals]]
} -result [list 2 [list "bola: error: dp_and2 ($and2_gds): lef: [file join $repairs::work five_decimals lef dp_and2.lef]:16: RECT: length 2.07005 has a digit other than zero past the fourth decimal"]]

# 6. FOREIGN

test repairs-foreign-other {FOREIGN naming another structure and placing it elsewhere gives two findings} -body {
    repairs::verdict [repairs::bola $and2_gds [repairs::lef foreign_other]]
} -result {1 {{boundary dp_and2 FOREIGN: FOREIGN names the structure dp_or4, but the layout's cell is dp_and2} {boundary dp_and2 FOREIGN: FOREIGN places the structure at (0.46, 0) in FS, not at (0, 0) in N where its shapes meet the pins}}}

test repairs-foreign-flipped {FOREIGN that mirrors the structure onto its own boundary is reported} -body {
    repairs::verdict [repairs::bola $and2_mag [repairs::lef foreign_flipped]]
} -result {1 {{boundary dp_and2 FOREIGN: FOREIGN places the structure at (0, 2.72) in FS, not at (0, 0) in N where its shapes meet the pins}}}

test repairs-foreign-origin {FOREIGN with (0, 0) in N written out is clean} -body {
    repairs::verdict [repairs::bola $and2_gds [repairs::lef foreign_origin]]
} -result {0 {}}

test repairs-foreign-no-name {FOREIGN without a name is an input error naming its line} -body {
    repairs::verdict [repairs::bola $and2_gds [repairs::lef foreign_no_name]]
} -result [list 2 [list "bola: error: dp_and2 ($and2_gds): lef: [file join $repairs::work foreign_no_name lef dp_and2.lef]:7: FOREIGN: structure name missing"]]

test repairs-foreign-bad-orient {FOREIGN with an orientation that LEF does not define is an input error} -body {
    repairs::verdict [repairs::bola $and2_gds [repairs::lef foreign_bad_orient]]
} -result [list 2 [list "bola: error: dp_and2 ($and2_gds): lef: [file join $repairs::work foreign_bad_orient lef dp_and2.lef]:7: FOREIGN: X is not an orientation"]]

# 7. A LABEL AT A BRANCH
# CLK's label and pin shape moved onto the CLK line where the met1 stub at
# x 0.975 to 1.205 leaves it, and in the control 1 um right of the stub.
# The square is only as wide as the stub, so that the stub covers the
# label's whole length. Its PIN piece of 0.23 x 0.28 = 0.0644 um² (0.23 x
# 0.275 = 0.06325 um² when narrow) is then under the met1 AREA of 0.083 um²,
# and the area check reports it in every case.

proc repairs::clk_moved {name x1 x2} {
    set middle [format %.3f [expr {($x1 + $x2) / 2.0}]]
    return [gds_edit $name.gds --remove 68/16 0 1.39 4.08 1.67 --add 68/16 $x1 1.39 $x2 1.67 \
        --remove-text CLK --text 68/5 $middle 1.53 CLK]
}

test repairs-clk-junction {a label square where a stub leaves the wire is measured on the wire} -body {
    repairs::verdict [repairs::bola [repairs::clk_moved junction 0.975 1.205] [repairs::lef clk_junction] --cell dp_and2]
} -result {1 {{area dp_and2 CLK/met1: pin piece of 0.0644 um² is under the met1 AREA of 0.083 um² at (0.975, 1.39)}}}

test repairs-clk-junction-narrow {a PIN 0.005 um short of the wire there is still reported} -body {
    repairs::verdict [repairs::bola [repairs::clk_moved junction_narrow 0.975 1.205] [repairs::lef clk_junction_narrow] --cell dp_and2]
} -result {1 {{pins dp_and2 CLK/met1: PIN is 0.275 um across the wire at the label, the drawn wire 0.28 um at (1.09, 1.53)} {area dp_and2 CLK/met1: pin piece of 0.06325 um² is under the met1 AREA of 0.083 um² at (0.975, 1.39)}}}

test repairs-clk-away {the same square 1 um from the stub is clean in the pins check} -body {
    repairs::verdict [repairs::bola [repairs::clk_moved away 1.975 2.205] [repairs::lef clk_away] --cell dp_and2]
} -result {1 {{area dp_and2 CLK/met1: pin piece of 0.0644 um² is under the met1 AREA of 0.083 um² at (1.975, 1.39)}}}

# 8. CUTS IN A PORT

# The via's met1 (2.08 to 2.34, 0.86 to 1.18) is the drawn landing, with no
# met1 label of A over it: 0.26 x 0.32 = 0.0832 um².
test repairs-via-in-port {a VIA in a PORT over the drawn via1 gives no finding for its cut} -body {
    repairs::verdict [repairs::bola $and2_gds [repairs::lef via_in_port]]
} -result {1 {{pins dp_and2 A/met1: PIN reaches 0.0832 um² past the port labels of A on met1 at (2.08, 0.86)}}}

test repairs-cut-in-port {an mcon RECT in a PORT over the drawn mcon of its net is clean} -body {
    set lef [repairs::lef cut_in_port]
    list [repairs::verdict [repairs::bola $and2_gds $lef]] [repairs::verdict [repairs::bola $and2_mag $lef]]
} -result {{0 {}} {0 {}}}

test repairs-cut-off-net {an mcon RECT where no mcon is drawn is reported} -body {
    set lef [repairs::lef cut_off_net]
    list [repairs::verdict [repairs::bola $and2_gds $lef]] [repairs::verdict [repairs::bola $and2_mag $lef]]
} -result [lrepeat 2 {1 {{pins dp_and2 VSS/mcon: PIN has 0.0289 um² off the drawn mcon of net VSS at (1.835, 0.095)}}}]

# 9. A LABEL WITHOUT AREA

proc repairs::point_label {} {
    variable work
    set text [read [file join $::root build mag dp_and2.mag]]
    set before "flabel metal2 414 167 470 241 0 FreeSans 160 0 0 0 A\n"
    if {[string first $before $text] < 0} {
        error "dp_and2.mag has no label A at 414 167 470 241"
    }
    set text [string map [list $before "flabel metal2 442 204 442 204 0 FreeSans 160 0 0 0 A\n"] $text]
    return [write [file join $work point dp_and2.mag] $text]
}

test repairs-point-label {a port label without area is named once and the PIN judged at its point} -body {
    repairs::verdict [repairs::bola [repairs::point_label] lef/dp_and2.lef]
} -result {1 {{pins dp_and2 A/met2: port label has no area, so the PIN's extent along the wire is not judged at (2.21, 1.02)}}}

# The second RECT of the step does not hold the label's point, so it is still
# judged against the labels.
test repairs-point-label-off {a PIN off its metal is still reported at a point label} -body {
    repairs::verdict [repairs::bola [repairs::point_label] [repairs::lef iterate_off]]
} -result {1 {{pins dp_and2 A/met2: PIN has 0.0518 um² off the drawn met2 of net A at (2.35, 0.835)} {pins dp_and2 A/met2: PIN reaches 0.0518 um² past the port labels of A on met2 at (2.35, 0.835)} {pins dp_and2 A/met2: port label has no area, so the PIN's extent along the wire is not judged at (2.21, 1.02)} {pins dp_and2 A/met2: PIN is 0.14 um across the wire at the label, the drawn wire 0.28 um at (2.21, 1.02)} {area dp_and2 A/met2: pin piece of 0.0518 um² is under the met2 AREA of 0.0676 um² at (2.07, 0.835)} {area dp_and2 A/met2: pin piece of 0.0518 um² is under the met2 AREA of 0.0676 um² at (2.35, 0.835)}}}

# 10. A LABEL ON A CONTACT

test repairs-contact-label {labels on the kit's probe_p_8 contacts are judged on the metals they carry} -body {
    set result [repairs::bola [file join $repairs::kit mag sky130_fd_sc_hd__probe_p_8.mag] \
        [file join $repairs::kit lef sky130_fd_sc_hd.lef]]
    set lines [lindex [repairs::verdict $result] 1]
    list [lindex $result 0] [llength [lsearch -all $lines "*which is no LEF layer*"]] \
        [llength [lsearch -all $lines "*X/met4*"]] [llength [lsearch -all $lines "*X/met2: no PIN shape on met2 covers the label*"]]
} -result {1 0 0 5}

# 11. GDS TEXTS AS PORTS

test repairs-text-no-pin-shape {a GDS text with no pin shape under it is a port without area} -body {
    repairs::verdict [repairs::bola [repairs::gds_edit no_pin.gds --remove 69/16 2.07 0.835 2.35 1.205] \
        lef/dp_and2.lef --cell dp_and2]
} -result {1 {{pins dp_and2 A/met2: port label has no area, so the PIN's extent along the wire is not judged at (2.21, 1.02)}}}

test repairs-text-kit {the kit's dfbbp_1 RESET_B, a text over drawn li1 with no pin shape, is a port} -body {
    set result [repairs::bola [file join $repairs::kit gds sky130_fd_sc_hd.gds] \
        [file join $repairs::kit lef sky130_fd_sc_hd.lef] --cell sky130_fd_sc_hd__dfbbp_1]
    lsearch -all -inline [lindex [repairs::verdict $result] 1] "*RESET_B*"
} -result {{pins sky130_fd_sc_hd__dfbbp_1 RESET_B/li1: port label has no area, so the PIN's extent along the wire is not judged at (9.43, 1.19)}}

# GDS PLACED WITH MAGNIFICATION

test repairs-magnified {a GDS placement with magnification is reported as not judged} -body {
    set lines [lindex [repairs::verdict [repairs::bola [repairs::gds_edit magnified.gds --magnify 2] lef/dp_and2.lef --cell dp_and2]] 1]
    lsearch -all -inline $lines "*MAG 2 is not judged*"
} -result [lmap layer {nwell li1 mcon met1 via1 met2} {
    set pair [dict get {nwell 64/20 li1 67/20 mcon 67/44 met1 68/20 via1 68/44 met2 69/20} $layer]
    string cat "pins dp_and2 $layer: dp_and2 $pair: dp_and2_leaf placed at (0, 0) with MAG 2 is not judged and joins no net at (0, 0)"
}]

# 12. A SUBCELL WHOSE FILE IS MISSING
# dp_top places dp_and2 and carries dp_and2's port labels as its own. Its
# LEF is dp_and2's with the MACRO renamed.

proc repairs::parent {name with_child} {
    variable work
    set folder [file join $work $name]
    file delete -force $folder
    set child [read [file join $::root build mag dp_and2.mag]]
    set labels [string range $child [string first "<< labels >>" $child] end]
    write [file join $folder dp_top.mag] [join [list magic "tech sky130A" "magscale 1 2" "timestamp 0" \
        "use dp_and2  dp_and2_0" "timestamp 0" "transform 1 0 0 0 1 0" "box 0 0 816 544" $labels] \n]
    if {$with_child} {
        write [file join $folder dp_and2.mag] $child
    }
    set lef [string map {"MACRO dp_and2" "MACRO dp_top" "FOREIGN dp_and2 " "FOREIGN dp_top " "END dp_and2" "END dp_top"} \
        [read [file join $::root lef dp_and2.lef]]]
    write [file join $folder dp_top.lef] $lef
    return $folder
}

test repairs-missing-subcell {a .mag whose subcell file is missing is an input error naming the subcell} -body {
    set folder [repairs::parent missing 0]
    repairs::verdict [repairs::bola [file join $folder dp_top.mag] [file join $folder dp_top.lef]]
} -result [list 2 [list "bola: error: dp_top ([file join $repairs::work missing dp_top.mag]): layout: [file join $repairs::work missing dp_top.mag]: the subcell dp_and2 placed in dp_top cannot be read from [file join $repairs::work missing dp_and2.mag]"]]

test repairs-present-subcell {the same .mag with its subcell beside it is judged and clean} -body {
    set folder [repairs::parent present 1]
    repairs::verdict [repairs::bola [file join $folder dp_top.mag] [file join $folder dp_top.lef]]
} -result {0 {}}

test repairs-subcell-after-list {a missing subcell is found after a cell of the same name was judged} -body {
    set folder [repairs::parent missing_late 0]
    set list [repairs::write [file join $folder cells.list] \
        "build/mag/dp_and2.mag lef/dp_and2.lef\n[file join $folder dp_top.mag] [file join $folder dp_top.lef]\n"]
    lindex [repairs::verdict [repairs::bola --list $list]] 0
} -result 2

# 13. A RUN FOLDER THAT CANNOT BE MADE

test repairs-tmpdir-file {TMPDIR naming a file exits 2 with one line} -body {
    set file [repairs::write [file join $repairs::work not_a_folder] ""]
    catch {exec env TMPDIR=$file [file join $::root bin bola] $and2_gds lef/dp_and2.lef 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [regsub {\nchild process exited abnormally$} $output {}]
} -result [list 2 "bola: error: the run folder cannot be made in [file join $repairs::work not_a_folder], which is not a writable folder (set TMPDIR to one)"]

test repairs-tmpdir-missing {TMPDIR naming a missing folder exits 2 with one line} -body {
    set missing [file join $repairs::work no_such_folder]
    catch {exec env TMPDIR=$missing [file join $::root bin bola] $and2_gds lef/dp_and2.lef 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [regsub {\nchild process exited abnormally$} $output {}]
} -result [list 2 "bola: error: the run folder cannot be made in [file join $repairs::work no_such_folder], which is not a writable folder (set TMPDIR to one)"]

# 14. INPUTS THAT ARE NOT WHAT THEY ARE GIVEN AS

test repairs-empty-lef {an empty LEF is named as empty} -body {
    set lef [repairs::write [file join $repairs::work empty.lef] ""]
    repairs::verdict [repairs::bola $and2_gds $lef]
} -result [list 2 [list "bola: error: dp_and2 ($and2_gds): lef: [file join $repairs::work empty.lef]: the file is empty"]]

test repairs-empty-gds {an empty file given as GDS is named as empty} -body {
    set gds [repairs::write [file join $repairs::work empty.gds] ""]
    repairs::verdict [repairs::bola $gds lef/dp_and2.lef --cell dp_and2]
} -result [list 2 [list "bola: error: dp_and2 ([file join $repairs::work empty.gds]): gds: [file join $repairs::work empty.gds]: the file is empty"]]

test repairs-text-as-gds {a LEF given as GDS is named as no GDS stream} -body {
    set gds [repairs::write [file join $repairs::work text.gds] [repairs::read [file join $::root lef dp_and2.lef]]]
    repairs::verdict [repairs::bola $gds lef/dp_and2.lef --cell dp_and2]
} -result [list 2 [list "bola: error: dp_and2 ([file join $repairs::work text.gds]): gds: [file join $repairs::work text.gds]: not a GDS stream (it does not begin with a HEADER record)"]]

test repairs-refused-name {a .mag that Magic must load under a name with \[ is an input error naming the character} -body {
    set folder [repairs::parent bracket 1]
    file rename [file join $folder dp_top.mag] [file join $folder {dp_top[1].mag}]
    set lef [repairs::write [file join $folder {dp_top[1].lef}] \
        [string map {dp_top {dp_top[1]}} [repairs::read [file join $folder dp_top.lef]]]]
    repairs::verdict [repairs::bola [file join $folder {dp_top[1].mag}] $lef]
} -result [list 2 [list "bola: error: dp_top\[1\] ([file join $repairs::work bracket {dp_top[1].mag}]): layout: the cell name dp_top\[1\] holds the character \"\[\", which Magic does not take in a cell it loads"]]

test repairs-bracket-flat {a flat .mag and a GDS structure named dp_and2[1] are read without Magic and judged} -body {
    set folder [file join $repairs::work bracket_flat]
    set mag [repairs::write [file join $folder {dp_and2[1].mag}] [repairs::read [file join $::root build mag dp_and2.mag]]]
    set lef [repairs::write [file join $folder {dp_and2[1].lef}] \
        [string map {"MACRO dp_and2" "MACRO dp_and2[1]" "FOREIGN dp_and2 " "FOREIGN dp_and2[1] " "END dp_and2" "END dp_and2[1]"} \
        [repairs::read [file join $::root lef dp_and2.lef]]]]
    set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    exec $python -c "import klayout.db as db, sys
layout = db.Layout()
layout.read(sys.argv\[1\])
layout.cell('dp_and2').name = 'dp_and2\[1\]'
layout.write(sys.argv\[2\])" [file join $::root build gds dp_and2.gds] [file join $folder dp_and2.gds]
    list [repairs::verdict [repairs::bola $mag $lef]] \
        [repairs::verdict [repairs::bola [file join $folder dp_and2.gds] $lef --cell {dp_and2[1]}]]
} -result {{0 {}} {0 {}}}

# A LISTED MISS
# The kit's GDS draws no p-well, and Bola's GDS reader takes none, so the
# VNB label of a kit cell read from GDS is on no drawn pwell.
test repairs-gds-pwell {the kit's dfbbp_1 read from GDS gives no finding for its p-well label} -body {
    set result [repairs::bola [file join $repairs::kit gds sky130_fd_sc_hd.gds] \
        [file join $repairs::kit lef sky130_fd_sc_hd.lef] --cell sky130_fd_sc_hd__dfbbp_1]
    lsearch -all -inline [lindex [repairs::verdict $result] 1] "*VNB/pwell*"
} -result {}
