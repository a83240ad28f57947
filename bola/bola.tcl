namespace eval bola {
    variable here [file dirname [file normalize [info script]]]
    variable usage "usage: bola LAYOUT LEF \[--cell NAME\] \[--tech-lef FILE\] \[--checks LIST\] \[--json FILE\]\n       bola --list FILE \[--tech-lef FILE\] \[--checks LIST\] \[--json FILE\]"
}

source [file join $::bola::here rects.tcl]
source [file join $::bola::here lef.tcl]
source [file join $::bola::here gds.tcl]
source [file join $::bola::here connect.tcl]
source [file join $::bola::here layout.tcl]
source [file join $::bola::here checks.tcl]

proc bola::input_error {message} {
    return -code error -errorcode {BOLA INPUT} $message
}

# ARGUMENTS

proc bola::parse {arguments} {
    variable usage
    set options [dict create cell "" tech "" checks $::bola::checks::names json "" list ""]
    set positional {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        switch -- $word {
            --cell - --tech-lef - --checks - --json - --list {
                if {$i + 1 >= [llength $arguments]} {
                    input_error "$word needs a value"
                }
                set value [lindex $arguments [incr i]]
                switch -- $word {
                    --cell { dict set options cell $value }
                    --tech-lef { dict set options tech $value }
                    --json { dict set options json $value }
                    --list { dict set options list $value }
                    --checks { dict set options checks [check_list $value] }
                }
            }
            default {
                if {[string match -* $word]} {
                    input_error "unknown option $word"
                }
                lappend positional $word
            }
        }
    }

    if {[dict get $options list] ne ""} {
        if {[llength $positional] || [dict get $options cell] ne ""} {
            input_error "--list takes no LAYOUT, LEF or --cell"
        }
        dict set options jobs [read_list [dict get $options list]]
    } else {
        if {[llength $positional] != 2} {
            input_error "bola needs a LAYOUT and a LEF"
        }
        dict set options jobs [list [list {*}$positional [dict get $options cell]]]
    }

    if {[dict get $options tech] eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            input_error "PDK_ROOT is not set, so there is no default technology LEF"
        }
        dict set options tech [file join $::env(PDK_ROOT) sky130A libs.ref \
            sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    }
    return $options
}

proc bola::check_list {value} {
    set checks [split [string map {, " "} $value]]
    set checks [lsearch -all -inline -not -exact $checks ""]
    if {[llength $checks] == 0} {
        input_error "--checks names no check"
    }
    foreach check $checks {
        if {$check in $::bola::checks::later} {
            input_error "the $check check comes with release 2 and cannot be run yet"
        }
        if {$check ni $::bola::checks::names} {
            input_error "unknown check $check (known: [join $::bola::checks::names {, }])"
        }
    }
    return [lmap check $::bola::checks::names {
        expr {$check in $checks ? $check : [continue]}
    }]
}

# A list names one cell a line: LAYOUT LEF and an optional cell name.
proc bola::read_list {path} {
    if {![file readable $path]} {
        input_error "no list file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set jobs {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2 || [llength $words] > 3} {
            input_error "$path:$number: a line needs LAYOUT LEF and an optional cell name"
        }
        lappend jobs [list [lindex $words 0] [lindex $words 1] [lindex $words 2]]
    }
    if {[llength $jobs] == 0} {
        input_error "$path names no cell"
    }
    return $jobs
}

# ONE CELL

proc bola::judge {layout_path lef_path cell tech checks work} {
    variable lef_cache
    if {![file isfile $layout_path]} {
        input_error "no layout file $layout_path"
    }
    if {![file isfile $lef_path]} {
        input_error "no LEF file $lef_path"
    }
    if {$cell eq ""} {
        set cell [file rootname [file tail $layout_path]]
    }
    # A LEF is read once in a list, and an error in it is kept as well.
    variable wanted
    set key [file normalize $lef_path]
    if {![info exists lef_cache($key)]} {
        set names [expr {[info exists wanted($key)] ? $wanted($key) : "*"}]
        set status [catch {bola::lef::read $lef_path $names} result options]
        set lef_cache($key) [list $status $result $options]
    }
    lassign $lef_cache($key) status lef options
    if {$status} {
        return -options $options $lef
    }
    if {![dict exists $lef macros $cell]} {
        input_error "the LEF $lef_path has no MACRO $cell"
    }
    set macro [dict get $lef macros $cell]
    if {[dict exists $macro error]} {
        input_error [dict get $macro error]
    }
    set layout [bola::layout::read_cell $layout_path $cell $work [bola::checks::cut_pairs $macro $tech]]

    set findings {}
    foreach check $checks {
        foreach finding [bola::checks::$check $cell $macro $tech $layout] {
            lappend findings [dict set finding layout $layout_path]
        }
    }
    return $findings
}

proc bola::read_tech {path} {
    set tech [bola::lef::read $path]
    if {[dict get $tech grid] eq ""} {
        input_error "the technology LEF $path has no MANUFACTURINGGRID"
    }
    if {[dict size [dict get $tech layers]] == 0} {
        input_error "the technology LEF $path defines no LAYER"
    }
    return $tech
}

# REPORT

proc bola::line {finding} {
    set text "[dict get $finding layout]: [dict get $finding check] [dict get $finding cell] [dict get $finding object]: [dict get $finding message]"
    set point [dict get $finding point]
    if {[llength $point] == 2} {
        append text " at [bola::checks::point_text $point]"
    }
    return $text
}

proc bola::json_line {finding} {
    set fields [list \
        layout [json::write string [dict get $finding layout]] \
        check [json::write string [dict get $finding check]] \
        cell [json::write string [dict get $finding cell]] \
        object [json::write string [dict get $finding object]] \
        message [json::write string [dict get $finding message]]]
    set point [dict get $finding point]
    if {[llength $point] == 2} {
        lappend fields x [bola::checks::um [lindex $point 0]] y [bola::checks::um [lindex $point 1]]
    }
    return [json::write object {*}$fields]
}

proc bola::summary {count cells failed checks} {
    set not_run {}
    set unasked [lmap check $::bola::checks::names {expr {$check in $checks ? [continue] : $check}}]
    if {[llength $unasked]} {
        lappend not_run "[join $unasked {, }] (not asked)"
    }
    lappend not_run "[join $::bola::checks::later {, }] (release 2)"
    set text "bola: $count finding[expr {$count == 1 ? {} : {s}}] in $cells cell[expr {$cells == 1 ? {} : {s}}]"
    if {$failed} {
        append text ", $failed cell[expr {$failed == 1 ? {} : {s}}] not judged (input error)"
    }
    append text "; run: [join $checks {, }]; not run: [join $not_run {, }]"
    return $text
}

# Runs Bola as on the command line, writes the report to OUT and returns the
# exit status: 0 clean, 1 with findings, 2 when an input or a tool fails.
proc bola::main {arguments {out stdout} {work ""}} {
    if {[catch {parse $arguments} options]} {
        puts $out $::bola::usage
        puts $out "bola: error: $options"
        return 2
    }
    if {$work eq ""} {
        set work [file join [pwd] bola_work]
    }
    set checks [dict get $options checks]
    set json ""
    if {[dict get $options json] ne ""} {
        if {[catch {package require json::write} message]} {
            puts $out "bola: error: --json needs tcllib's json::write: $message"
            return 2
        }
        json::write indented 0
        json::write aligned 0
        if {[catch {open [dict get $options json] w} json]} {
            puts $out "bola: error: cannot write [dict get $options json]: $json"
            return 2
        }
    }

    set status 0
    set count 0
    set failed 0
    set cells 0
    if {[catch {read_tech [dict get $options tech]} tech]} {
        puts $out "bola: error: $tech"
        set status 2
        set jobs {}
    } else {
        set jobs [dict get $options jobs]
    }

    # Each LEF is read once, for the MACROs that the list asks of it.
    variable lef_cache
    variable wanted
    array unset lef_cache
    array unset wanted
    foreach job $jobs {
        lassign $job layout_path lef_path cell
        if {$cell eq ""} {
            set cell [file rootname [file tail $layout_path]]
        }
        lappend wanted([file normalize $lef_path]) $cell
    }

    foreach job $jobs {
        lassign $job layout_path lef_path cell
        set name [expr {$cell ne "" ? $cell : [file rootname [file tail $layout_path]]}]
        incr cells

        # bin/bola names this cell if Magic stops while it is judged.
        catch {
            set progress [open [file join $work progress] w]
            puts $progress "$name $layout_path"
            close $progress
        }
        if {[catch {judge $layout_path $lef_path $cell $tech $checks $work} findings options_out]} {
            if {[lindex [dict get $options_out -errorcode] 0] eq "BOLA"} {
                set findings "$name ($layout_path): $findings"
            } else {
                set findings "$name ($layout_path): Bola stopped: $findings"
            }
            puts $out "bola: error: $findings"
            if {$json ne ""} {
                puts $json [json::write object layout [json::write string $layout_path] \
                    cell [json::write string $name] error [json::write string $findings]]
            }
            incr failed
            set status 2
            continue
        }
        foreach finding $findings {
            puts $out [line $finding]
            if {$json ne ""} {
                puts $json [json_line $finding]
            }
        }
        incr count [llength $findings]
        if {[llength $findings] && $status == 0} {
            set status 1
        }
    }
    if {$json ne ""} {
        close $json
    }
    puts $out [summary $count $cells $failed $checks]
    return $status
}

# Batch entry from bin/bola, which passes the arguments, the run folder and
# the report file through the environment.
proc bola::batch {} {
    set out [open $::env(BOLA_REPORT) w]
    if {[catch {main $::env(BOLA_ARGS) $out $::env(BOLA_WORK)} status]} {
        puts $out "bola: error: Bola stopped: $status"
        set status 2
    }
    close $out
    return $status
}
