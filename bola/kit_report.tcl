package require json

# Writes doc/kit_findings.md from the folder of one `make kit` run, which
# holds cells.list, findings.json, report.txt and seconds.
proc read_file {path} {
    if {![file readable $path]} {
        puts stderr "kit_report: no $path"
        exit 1
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc git_commit {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "an unknown commit"
    }
    if {![catch {exec git status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        return "$commit with uncommitted changes"
    }
    return $commit
}

set folder [lindex $argv 0]
set notes [lindex $argv 1]
set macros [lrange $argv 2 end]
set cells [llength [lsearch -all -inline -not -regexp [split [read_file [file join $folder cells.list]] \n] {^\s*$}]]
set seconds [string trim [read_file [file join $folder seconds]]]
set summary [lindex [split [string trim [read_file [file join $folder report.txt]]] \n] end]
if {![string match "bola: *" $summary]} {
    puts stderr "kit_report: the report of $folder has no summary line"
    exit 1
}

# FINDINGS BY CHECK AND KIND
# Returns {by_check by_kind example flagged errors} for one findings file.
proc tally {path} {
    set by_check {}
    set by_kind {}
    set example {}
    set flagged {}
    set errors {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] eq ""} continue
        set finding [json::json2dict $line]
        if {[dict exists $finding error]} {
            lappend errors [dict get $finding cell]
            continue
        }
        set check [dict get $finding check]
        dict incr by_check $check
        dict set flagged [dict get $finding cell] 1

        # A kind is the message with its numbers and names taken out.
        set kind [regsub -all {[-0-9.]+} [dict get $finding message] N]
        set kind [regsub -all {(net|of|SITE|layer|on) [A-Za-z_0-9]+} $kind {\1 X}]
        set key [list $check $kind]
        dict incr by_kind $key
        if {![dict exists $example $key]} {
            dict set example $key $finding
        }
    }
    return [list $by_check $by_kind $example $flagged $errors]
}

proc kinds {by_kind example} {
    puts "| check | findings | example |"
    puts "|---|---|---|"
    set ranked [lsort -integer -decreasing -stride 2 -index 1 [lsort -stride 2 -index 0 $by_kind]]
    foreach {key -} $ranked {
        set finding [dict get $example $key]
        set text "[dict get $finding cell] [dict get $finding object]: [dict get $finding message]"
        if {[dict exists $finding x]} {
            append text " at ([dict get $finding x], [dict get $finding y])"
        }
        puts "| [lindex $key 0] | [dict get $by_kind $key] | `$text` |"
    }
}

lassign [tally [file join $folder findings.json]] by_check by_kind example flagged errors

puts "# Bola on sky130_fd_sc_hd"
puts ""
puts "This file is written by `make kit` (bola/kit_report.tcl) and is committed with its generator."
puts "It comes from one run of Bola over every cell of sky130_fd_sc_hd, each read in place from the kit's .mag file and its library LEF."
puts ""
puts "## Run"
puts ""
puts "| | |"
puts "|---|---|"
puts "| run | `make kit` on [git_commit], [clock format [clock seconds] -format %Y-%m-%d -gmt 1] |"
puts "| cells | $cells |"
puts "| time | $seconds s in one Magic session |"
puts "| cells with a finding | [dict size $flagged] |"
puts "| cells not judged (input error) | [llength $errors] |"
puts ""
puts "Last line of the report:"
puts ""
puts "```"
puts $summary
puts "```"
puts ""
puts "## Findings by check"
puts ""
puts "| check | findings |"
puts "|---|---|"
foreach check {pins boundary class grid area} {
    set count [expr {[dict exists $by_check $check] ? [dict get $by_check $check] : 0}]
    puts "| $check | $count |"
}
puts ""
puts "## Findings by kind, with one example each"
puts ""
kinds $by_kind $example
if {[llength $errors]} {
    puts ""
    puts "## Cells not judged"
    puts ""
    foreach cell $errors {
        puts "- $cell"
    }
}

# SRAM MACROS
if {[llength $macros]} {
    puts ""
    puts "## SRAM macros"
    puts ""
    puts "Each macro of sky130_sram_macros is read from its GDS with its own LEF, in a Bola run of its own."
    puts ""
    puts "| macro | time | last line of the report |"
    puts "|---|---|---|"
    set all_kinds {}
    set all_examples {}
    foreach macro $macros {
        set name [file tail $macro]
        set last [lindex [split [string trim [read_file [file join $macro report.txt]]] \n] end]
        if {![string match "bola: *" $last]} {
            puts stderr "kit_report: the report of $macro has no summary line"
            exit 1
        }
        puts "| $name | [string trim [read_file [file join $macro seconds]]] s | `$last` |"
        lassign [tally [file join $macro findings.json]] - by_kind example
        dict for {key count} $by_kind {
            dict incr all_kinds $key $count
            if {![dict exists $all_examples $key]} {
                dict set all_examples $key [dict get $example $key]
            }
        }
    }
    puts ""
    puts "Findings by kind over these macros:"
    puts ""
    kinds $all_kinds $all_examples
}

if {$notes ne ""} {
    puts ""
    puts [string trim [read_file $notes]]
}
