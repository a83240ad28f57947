package require tcltest
namespace import tcltest::*

namespace eval bola_case {
    variable work [file join $::root build tests bola]
    variable cases [file join $::root tests cases bola]
    variable summary "run: pins, boundary, class, grid, area; not run: obs, access, mustjoin, antenna, abutment, wells (release 2)"
    file delete -force $work
    file mkdir $work
}

# Runs bin/bola from the project's root and returns {status output}.
proc bola_case::run {args} {
    set status 0
    set here [pwd]
    cd $::root
    try {
        if {[catch {exec {*}$args 2>@1} output options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
            regsub {\nchild process exited abnormally$} $output {} output
        }
    } finally {
        cd $here
    }
    return [list $status $output]
}

# Run folders go under build/, so that a failed run left for inspection
# stays out of /tmp.
proc bola_case::bola {args} {
    variable work
    return [run env TMPDIR=$work [file join $::root bin bola] {*}$args]
}

proc bola_case::last {result} {
    return [list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]]
}

proc bola_case::magic {script} {
    variable work
    set path [file join $work script.tcl]
    set channel [open $path w]
    puts $channel $script
    puts $channel "quit -noprompt"
    close $channel
    exec magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        $path < /dev/null 2>@1
}

proc bola_case::copy_without {source pattern target} {
    set channel [open $source]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $target w]
    puts -nonewline $channel [join [lsearch -all -inline -not -glob $lines $pattern] \n]
    close $channel
    return $target
}

# OUR OWN CELLS

test bola-own-gds {dp_and2 read from its GDS agrees with its LEF} -body {
    bola_case::bola build/gds/dp_and2.gds lef/dp_and2.lef
} -result [list 0 "bola: 0 findings in 1 cell; $bola_case::summary"]

test bola-own-mag {dp_and2 read from its .mag agrees with its LEF} -body {
    bola_case::bola build/mag/dp_and2.mag lef/dp_and2.lef
} -result [list 0 "bola: 0 findings in 1 cell; $bola_case::summary"]

# Plain lef write makes the whole net of each port its pin, down to li1.
test bola-dr2-default {a default-mode lef write of dp_and2 is reported by the pins check} -body {
    bola_case::magic "load [file join $::root build mag dp_and2.mag]\nlef write [file join $bola_case::work dp_and2]"
    set result [bola_case::bola build/gds/dp_and2.gds [file join $bola_case::work dp_and2.lef]]
    list [lindex $result 0] \
        [regexp -line {^\S+: pins dp_and2 A/met1: PIN reaches 0.10735 um² past the port labels of A on met1} [lindex $result 1]] \
        [regexp -line {^\S+: pins dp_and2 A/li1: PIN reaches} [lindex $result 1]]
} -result {1 1 1}

test bola-dr2-pinonly {the -pinonly lef write of dp_and2 is clean} -body {
    bola_case::last [bola_case::bola build/gds/dp_and2.gds build/lef/dp_and2.lef]
} -result [list 0 "bola: 0 findings in 1 cell; $bola_case::summary"]

test bola-no-boundary {a layout without a drawn boundary is a boundary finding} -body {
    bola_case::copy_without [file join $::root build mag dp_and2.mag] "string FIXED_BBOX*" \
        [file join $bola_case::work dp_and2.mag]
    bola_case::bola [file join $bola_case::work dp_and2.mag] lef/dp_and2.lef
} -result [list 1 "[file join $bola_case::work dp_and2.mag]: boundary dp_and2 boundary: the layout has no drawn boundary (neither prBoundary nor FIXED_BBOX)\nbola: 1 finding in 1 cell; $bola_case::summary"]

test bola-json {--json writes one line for each finding} -body {
    package require json
    set json [file join $bola_case::work findings.json]
    set result [bola_case::bola build/gds/dp_and2.gds [file join $bola_case::work dp_and2.lef] --json $json]
    set channel [open $json]
    set lines [lsearch -all -inline -not [split [read $channel] \n] {}]
    close $channel
    set first [json::json2dict [lindex $lines 0]]
    set count [llength [lsearch -all -regexp [split [lindex $result 1] \n] {^\S+: pins }]]
    list [expr {[llength $lines] == $count && $count > 0}] [lsort [dict keys $first]] \
        [expr {[lindex [split [lindex $result 1] \n] 0] eq "[dict get $first layout]: pins dp_and2 [dict get $first object]: [dict get $first message] at ([dict get $first x], [dict get $first y])"}] \
        [dict get $first layout]
} -result {1 {cell check layout message object x y} 1 build/gds/dp_and2.gds}

test bola-checks-subset {--checks names the checks not asked in the last line} -body {
    bola_case::bola build/gds/dp_and2.gds lef/dp_and2.lef --checks boundary,grid
} -result {0 {bola: 0 findings in 1 cell; run: boundary, grid; not run: pins, class, area (not asked), obs, access, mustjoin, antenna, abutment, wells (release 2)}}

test bola-kit-or4 {the kit's or4_1 is judged from its .mag and the library LEF} -body {
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set result [bola_case::bola [file join $kit mag sky130_fd_sc_hd__or4_1.mag] \
        [file join $kit lef sky130_fd_sc_hd.lef]]
    list [lindex $result 0] [regexp {bola: error} [lindex $result 1]] \
        [regexp {bola: \d+ findings? in 1 cell;} [lindex $result 1]]
} -match glob -result {[01] 0 1}

# BAD INPUT

test bola-missing-layout {a missing layout exits 2} -body {
    bola_case::bola build/gds/dp_nothing.gds lef/dp_and2.lef
} -result [list 2 "bola: error: dp_nothing (build/gds/dp_nothing.gds): no layout file build/gds/dp_nothing.gds\nbola: 0 findings in 1 cell, 1 cell not judged (input error); $bola_case::summary"]

test bola-missing-lef {a missing LEF exits 2} -body {
    bola_case::last [bola_case::bola build/gds/dp_and2.gds lef/dp_nothing.lef]
} -result [list 2 "bola: 0 findings in 1 cell, 1 cell not judged (input error); $bola_case::summary"]

test bola-cut-lef {a LEF cut off inside a MACRO exits 2 and names it} -body {
    set result [bola_case::bola build/gds/dp_and2.gds tests/cases/bola/dp_and2_cut.lef]
    list [lindex $result 0] [regexp {bola: error: dp_and2 \(\S+\): lef: \S+dp_and2_cut.lef:\d+: .*ends inside .*MACRO dp_and2} [lindex $result 1]]
} -result {2 1}

test bola-cell-not-in-lef {a cell that the LEF does not hold exits 2} -body {
    lindex [split [lindex [bola_case::bola build/gds/dp_tapend.gds lef/dp_and2.lef] 1] \n] 0
} -result {bola: error: dp_tapend (build/gds/dp_tapend.gds): the LEF lef/dp_and2.lef has no MACRO dp_tapend}

test bola-cell-not-in-gds {a --cell that the GDS does not hold exits 2} -body {
    set result [bola_case::bola build/gds/dp_tapend.gds lef/dp_and2.lef --cell dp_and2]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] 0]
} -result {2 {bola: error: dp_and2 (build/gds/dp_tapend.gds): gds: build/gds/dp_tapend.gds: cell dp_and2 is not in the file}}

test bola-garbled-mag {a .mag that Magic cannot read as a cell exits 2} -body {
    set path [file join $bola_case::work dp_and2.mag]
    set channel [open $path w]
    puts $channel "this is not a layout"
    close $channel
    lindex [bola_case::bola $path lef/dp_and2.lef] 0
} -result 2

test bola-no-arguments {no arguments exit 2 with the usage} -body {
    set result [bola_case::bola]
    list [lindex $result 0] [regexp {usage: bola LAYOUT LEF} [lindex $result 1]]
} -result {2 1}

test bola-unknown-option {an unknown option exits 2} -body {
    set result [bola_case::bola build/gds/dp_and2.gds lef/dp_and2.lef --cells dp_and2]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]
} -result {2 {bola: error: unknown option --cells}}

test bola-later-check {a check of release 2 cannot be asked for} -body {
    lindex [split [lindex [bola_case::bola build/gds/dp_and2.gds lef/dp_and2.lef --checks pins,obs] 1] \n] end
} -result {bola: error: the obs check comes with release 2 and cannot be run yet}

test bola-unknown-check {an unknown check exits 2} -body {
    set result [bola_case::bola build/gds/dp_and2.gds lef/dp_and2.lef --checks nokit]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]
} -result {2 {bola: error: unknown check nokit (known: pins, boundary, class, grid, area)}}

test bola-missing-tech {a missing technology LEF exits 2} -body {
    bola_case::last [bola_case::bola build/gds/dp_and2.gds lef/dp_and2.lef --tech-lef /nokit/nokit.tlef]
} -result [list 2 "bola: 0 findings in 0 cells; $bola_case::summary"]

test bola-wrong-kit {a PDK_ROOT without sky130A exits 2} -body {
    bola_case::run env PDK_ROOT=/nokit TMPDIR=$bola_case::work [file join $::root bin bola] build/gds/dp_and2.gds lef/dp_and2.lef
} -result {2 {bola: error: PDK_ROOT holds no sky130A Magic setup (/nokit/sky130A/libs.tech/magic/sky130A.magicrc)}}

test bola-magic-stops {a Magic that stops before the report is complete exits 2} -body {
    set result [bola_case::run env PATH=[file join $bola_case::cases fake_magic]:$::env(PATH) \
        TMPDIR=$bola_case::work [file join $::root bin bola] build/gds/dp_and2.gds lef/dp_and2.lef]
    list [lindex $result 0] [regexp {Magic stopped \(status 0\) before the report was complete} [lindex $result 1]]
} -result {2 1}

test bola-list {a list goes on past a cell it cannot read and exits 2} -body {
    set list [file join $bola_case::work cells.list]
    set channel [open $list w]
    puts $channel "# two cells"
    puts $channel "build/gds/dp_nothing.gds lef/dp_and2.lef dp_and2"
    puts $channel "build/gds/dp_tapend.gds lef/dp_tapend.lef"
    close $channel
    bola_case::bola --list $list
} -result [list 2 "bola: error: dp_and2 (build/gds/dp_nothing.gds): no layout file build/gds/dp_nothing.gds\nbola: 0 findings in 2 cells, 1 cell not judged (input error); $bola_case::summary"]

test bola-list-garbled {a list line with one word exits 2} -body {
    set list [file join $bola_case::work cells.list]
    set channel [open $list w]
    puts $channel "build/gds/dp_and2.gds"
    close $channel
    set result [bola_case::bola --list $list]
    list [lindex $result 0] [regexp {cells.list:1: a line needs LAYOUT LEF} [lindex $result 1]]
} -result {2 1}

# LABEL ON ITS PIN SHAPE ONLY
# Magic reads a GDS pin shape (purpose 16) as metal, so a label moved off its
# metal still has metal under it in Magic. Bola reads the drawn shapes of the
# GDS again and must report the label from either format.
proc bola_case::moved_label {format} {
    variable work
    set path [file join $work moved]
    file mkdir $path
    set write [expr {$format eq "gds" ? "gds write [file join $path dp_and2.gds]" : "save [file join $path dp_and2]"}]
    bola_case::magic [join [list \
        "load [file join $::root build mag dp_and2.mag]" \
        "box values 2.07um 0.835um 2.35um 1.205um" \
        "select area label" \
        "delete" \
        "box values 2.67um 0.835um 2.95um 1.205um" \
        "label A FreeSans 20 0 0 0 c metal2" \
        "select area label" \
        "port make 1" \
        "select clear" \
        $write] \n]
    return [file join $path dp_and2.$format]
}

test bola-mag-pin-only {a label moved off its metal is reported from the .mag} -body {
    set result [bola_case::bola [bola_case::moved_label mag] lef/dp_and2.lef]
    list [lindex $result 0] [regexp -line {^\S+dp_and2.(mag|gds): pins dp_and2 A/met2: label is not on drawn met2 at \(2.81, 1.02\)$} [lindex $result 1]]
} -result {1 1}

test bola-gds-pin-only {a label moved off its metal is reported from the GDS} -body {
    set result [bola_case::bola [bola_case::moved_label gds] lef/dp_and2.lef]
    list [lindex $result 0] [regexp -line {^\S+dp_and2.(mag|gds): pins dp_and2 A/met2: label is not on drawn met2 at \(2.81, 1.02\)$} [lindex $result 1]]
} -result {1 1}

test bola-interactive {the procedures load into a Magic session and give the same report} -body {
    set work [file join $bola_case::work interactive]
    set result [bola_case::magic [join [list \
        "cd $::root" \
        "source [file join $::root bola bola.tcl]" \
        "puts \"status \[bola::main {build/gds/dp_and2.gds lef/dp_and2.lef} stdout $work\]\""] \n]]
    lrange [split $result \n] end-1 end
} -result [list "bola: 0 findings in 1 cell; $bola_case::summary" "status 0"]

# BLOCK-SCALE READER
# Each case below gave a wrong verdict with the reader that followed Magic's
# select net, and each has a control where the rule applies the other way.

proc bola_case::python {} {
    foreach name {PYTHON PYTHON_EXE} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            return $::env($name)
        }
    }
    return python3
}

proc bola_case::gds_edit {args} {
    exec [python] [file join $::root tests gds_edit.py] {*}$args
}

# Writes a copy of lef/dp_and2.lef with the RECT of PIN A replaced by RECTS.
proc bola_case::and2_lef {name rects} {
    variable work
    set channel [open [file join $::root lef dp_and2.lef]]
    set text [read $channel]
    close $channel
    set rect "        RECT 2.070 0.835 2.350 1.205 ;\n"
    if {[string first $rect $text] < 0} {
        error "lef/dp_and2.lef has no RECT 2.070 0.835 2.350 1.205 for pin A"
    }
    set path [file join $work $name.lef]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $rect [join [lmap item $rects {
        string cat "        RECT $item ;\n"
    }] ""]] $text]
    close $channel
    return $path
}

# The pin shape (69/16) of A is stretched 0.21 um right, over a 0.16 um gap
# to a drawn met2 wire of Y, and PIN A gains a RECT on that wire inside the
# stretched label. Magic reads the pin shape as metal, so A and Y were one net.
# Y's pad lies left of A, so the wire runs in the pin row from x 2.51 to 3.00,
# rises at x 2.72 to 3.00 and comes back at y 1.99 to 2.27, over the pads, to
# the met2 of Y (x 0.71 to 0.99, up to y 2.27).
proc bola_case::bridge {name gap} {
    variable work
    set gds [file join $work $name.gds]
    set options [list --add 69/20 2.51 0.835 3.00 1.205 --add 69/20 2.72 1.205 3.00 2.27 \
        --add 69/20 0.99 1.99 3.00 2.27 \
        --remove 69/16 2.07 0.835 2.35 1.205 --add 69/16 2.07 0.835 2.56 1.205]
    if {$gap eq "filled"} {
        lappend options --add 69/20 2.35 0.835 2.51 1.205
    }
    gds_edit edit [file join $::root build gds dp_and2.gds] $gds dp_and2 {*}$options
    return $gds
}

test bola-bridge {a pin shape over a gap joins no nets, so a RECT of PIN A on Y's wire is off A's metal} -body {
    set lef [bola_case::and2_lef bridge {{2.070 0.835 2.350 1.205} {2.510 0.835 2.560 1.205}}]
    set result [bola_case::bola [bola_case::bridge bridge open] $lef --cell dp_and2]
    list [lindex $result 0] [regexp -line {^\S+: pins dp_and2 A/met2: PIN has 0.0185 um² off the drawn met2 of net A at \(2.51, 0.835\)$} [lindex $result 1]]
} -result {1 1}

test bola-bridge-drawn {a PIN over the same label on drawn met2 that joins A to the wire is clean} -body {
    set lef [bola_case::and2_lef bridge_drawn {{2.070 0.835 2.560 1.205}}]
    bola_case::last [bola_case::bola [bola_case::bridge bridge_drawn filled] $lef --cell dp_and2]
} -result [list 0 "bola: 0 findings in 1 cell; $bola_case::summary"]

# DR15 on met1: the CLK label moved to where no met1 is drawn. Magic writes
# its 68/16 pin box there with no 68/20 under it.
test bola-gds-met1-pin-only {a met1 pin box off its drawn wire is reported from the GDS} -body {
    set path [file join $bola_case::work moved_clk]
    file mkdir $path
    bola_case::magic [join [list \
        "load [file join $::root build mag dp_and2.mag]" \
        "box values 0um 1.39um 4.08um 1.67um" \
        "select area label" \
        "delete" \
        "box values 1.0um 0.40um 1.9um 0.68um" \
        "label CLK FreeSans 20 0 0 0 c metal1" \
        "select area label" \
        "port make" \
        "select clear" \
        "gds write [file join $path dp_and2.gds]"] \n]
    set result [bola_case::bola [file join $path dp_and2.gds] lef/dp_and2.lef]
    list [lindex $result 0] [regexp -line {^\S+: pins dp_and2 CLK/met1: label is not on drawn met1 at \(1.45, 0.54\)$} [lindex $result 1]]
} -result {1 1}

# A second Magic session holds the .mag open, as the user's editing session
# does, and Magic 8.3 locks the file.
test bola-locked {a .mag that another Magic session holds open is read, and the holder keeps running} -body {
    set folder [file join $bola_case::work locked]
    file mkdir $folder
    set mag [file join $folder dp_and2.mag]
    file copy -force [file join $::root build mag dp_and2.mag] $mag
    set script [file join $folder hold.tcl]
    set channel [open $script w]
    puts $channel "load $mag\nputs \"held \[locking\]\"\nflush stdout"
    close $channel
    set holder [open [list | magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] $script 2>@1] r+]
    try {
        while {[gets $holder line] >= 0 && ![string match "held *" $line]} {}
        set held $line
        set result [bola_case::last [bola_case::bola $mag lef/dp_and2.lef]]
        set alive [expr {[catch {exec kill -0 [pid $holder]}] == 0}]
    } finally {
        catch {exec kill [pid $holder]}
        catch {close $holder}
    }
    list $held $result $alive
} -result [list {held enabled} [list 0 "bola: 0 findings in 1 cell; $bola_case::summary"] 1]

test bola-locked-control {the same .mag with no other session gives the same report} -body {
    set mag [file join $bola_case::work locked dp_and2.mag]
    bola_case::last [bola_case::bola $mag lef/dp_and2.lef]
} -result [list 0 "bola: 0 findings in 1 cell; $bola_case::summary"]

# A flat .mag is read from its file, so the case above does not reach
# Magic's load. A parent that places dp_and2 goes through Magic, and the
# holder locks both files. The parent has no labels of its own, so its
# report has findings, and it must be the same held and not held.
proc bola_case::locked_parent {} {
    variable work
    set folder [file join $work locked_parent]
    file mkdir $folder
    file copy -force [file join $::root build mag dp_and2.mag] [file join $folder dp_and2.mag]
    set channel [open [file join $folder dp_parent.mag] w]
    puts $channel "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\nuse dp_and2 dp_and2_0\ntransform 1 0 0 0 1 0\nbox 0 0 816 544\n<< properties >>\nstring FIXED_BBOX 0 0 816 544\n<< end >>"
    close $channel
    set channel [open [file join $::root lef dp_and2.lef]]
    set text [string map {dp_and2 dp_parent} [read $channel]]
    close $channel
    set channel [open [file join $folder dp_parent.lef] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

test bola-locked-parent {a parent .mag held open in another Magic session gives the report it gives when free} -body {
    set folder [bola_case::locked_parent]
    set mag [file join $folder dp_parent.mag]
    set lef [file join $folder dp_parent.lef]
    set free [bola_case::bola $mag $lef]
    set script [file join $folder hold.tcl]
    set channel [open $script w]
    puts $channel "load $mag\nputs \"held \[locking\]\"\nflush stdout"
    close $channel
    set holder [open [list | magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] $script 2>@1] r+]
    try {
        while {[gets $holder line] >= 0 && ![string match "held *" $line]} {}
        set held [bola_case::bola $mag $lef]
        set alive [expr {[catch {exec kill -0 [pid $holder]}] == 0}]
    } finally {
        catch {exec kill [pid $holder]}
        catch {close $holder}
    }
    list [lindex $free 0] [expr {$held eq $free}] $alive \
        [regexp {PIN has no labelled port} [lindex $free 1]]
} -result {1 1 1 1}

# A GDS of 0.5 nm database units, none of whose coordinates lie on 1 nm,
# makes Magic rescale its units. The cells after it must be judged as alone.
proc bola_case::pair_list {name first} {
    variable work
    set list [file join $work $name.list]
    set channel [open $list w]
    puts -nonewline $channel $first
    puts $channel "build/gds/dp_or4.gds lef/dp_or4.lef"
    puts $channel "build/mag/dp_tapend.mag lef/dp_tapend.lef"
    close $channel
    return $list
}

# The labels are read from the GDS exactly, so dp_and2 moved by 0.5 nm gives
# three findings a pin.
test bola-half-nm-list {a 0.5 nm GDS first leaves the findings of the cells after it unchanged} -body {
    set half [file join $bola_case::work dp_and2_half.gds]
    bola_case::gds_edit edit [file join $::root build gds dp_and2.gds] $half dp_and2 --half
    set result [bola_case::bola --list [bola_case::pair_list half "$half lef/dp_and2.lef dp_and2\n"]]
    set lines [split [lindex $result 1] \n]
    list [lindex $result 0] [llength [lsearch -all -regexp $lines {^\S+: \S+ dp_and2 }]] \
        [lsearch -all -inline -regexp $lines {^\S+: \S+ dp_(or4|tapend) }] [lindex $lines end]
} -result [list 1 19 {} "bola: 19 findings in 3 cells; $bola_case::summary"]

test bola-half-nm-control {the correct pair alone is clean} -body {
    bola_case::bola --list [bola_case::pair_list alone ""]
} -result [list 0 "bola: 0 findings in 2 cells; $bola_case::summary"]

# BAD INPUT OF THE READER

test bola-label-outside {a port label outside every shape of the cell exits 2 and names it} -body {
    set path [file join $bola_case::work outside]
    file mkdir $path
    bola_case::magic [join [list \
        "load [file join $::root build mag dp_and2.mag]" \
        "box values 20um 20um 20.28um 20.37um" \
        "label Z FreeSans 20 0 0 0 c metal2" \
        "select area label" \
        "port make 7" \
        "select clear" \
        "save [file join $path dp_and2]"] \n]
    set result [bola_case::bola [file join $path dp_and2.mag] lef/dp_and2.lef]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] 0]
} -result [list 2 "bola: error: dp_and2 ([file join $bola_case::work outside dp_and2.mag]): layout: dp_and2: port label Z at (20.14, 20.185) lies outside every shape of the cell"]

# Under a limit of 400 MB of address space, 2.25 million placed rects do
# not fit. Magic stops, and the cell is named.
test bola-out-of-memory {a cell too large for its memory exits 2 and names the cell} -body {
    set gds [file join $bola_case::work big.gds]
    bola_case::gds_edit big $gds big 1500
    set result [bola_case::run sh -c "ulimit -v 400000; TMPDIR=$bola_case::work exec [file join $::root bin bola] $gds tests/cases/bola/big.lef"]
    list [lindex $result 0] [regexp {bola: error: big \(\S+big.gds\): Magic stopped \(status -?\d+, out of memory\)} [lindex $result 1]]
} -result {2 1}

test bola-list-lef-once {a LEF that cannot be read fails every cell of the list that names it} -body {
    set list [file join $bola_case::work cut.list]
    set channel [open $list w]
    puts $channel "build/gds/dp_and2.gds tests/cases/bola/dp_and2_cut.lef"
    puts $channel "build/mag/dp_and2.mag tests/cases/bola/dp_and2_cut.lef"
    puts $channel "build/gds/dp_tapend.gds lef/dp_tapend.lef"
    close $channel
    set result [bola_case::bola --list $list]
    list [lindex $result 0] [llength [lsearch -all -regexp [split [lindex $result 1] \n] {^bola: error: dp_and2 \(\S+\): lef: }]] \
        [lindex [split [lindex $result 1] \n] end]
} -result [list 2 2 "bola: 0 findings in 3 cells, 2 cells not judged (input error); $bola_case::summary"]
