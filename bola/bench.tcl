#!/usr/bin/env tclsh
# Times Bola against Magic's own load and lef write of the same input, the
# two alternating, and writes the medians and their ratio as Markdown.

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ARITHMETIC

proc bench::median {values} {
    if {[llength $values] == 0} {
        error "no time to take the median of"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value < 0} {
            error "not a time: $value"
        }
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc bench::ratio {bola magic} {
    if {$magic <= 0} {
        error "Magic's time is $magic s"
    }
    return [format %.2f [expr {double($bola) / $magic}]]
}

# RUNS

# Runs COMMAND under GNU time and returns {seconds kilobytes status}.
proc bench::timed {command log} {
    set measure [file join [file dirname $log] measure]
    set status [catch {
        exec /usr/bin/time -f "%e %M" -o $measure {*}$command > $log 2>@1
    } message options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            set code -1
        }
    }
    set channel [open $measure]
    set fields [split [string trim [read $channel]] \n]
    close $channel
    lassign [lindex $fields end] seconds kilobytes
    if {![string is double -strict $seconds]} {
        error "GNU time gave no time for $command"
    }
    return [list $seconds $kilobytes $code]
}

proc bench::magic_command {script} {
    return [list magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] $script]
}

# Magic's reference: every cell of the list loaded and its LEF written in one
# session, and for a GDS the file read first and `lef write -hide`, as a
# macro's abstract is written.
proc bench::magic_script {work jobs} {
    set script [file join $work reference.tcl]
    set channel [open $script w]
    puts $channel "locking disable"
    foreach job $jobs {
        lassign $job layout lef cell
        if {[string match *.gds $layout]} {
            puts $channel "gds read [file normalize $layout]"
            puts $channel "load $cell"
            puts $channel "lef write [file join $work $cell] -hide"
        } else {
            puts $channel "load [file normalize $layout]"
            puts $channel "lef write [file join $work [file rootname [file tail $layout]]]"
        }
    }
    puts $channel "quit -noprompt"
    close $channel
    return $script
}

# Returns {bola_times magic_times bola_kilobytes magic_kilobytes bola_status}
proc bench::compare {name jobs repeats work} {
    variable root
    file mkdir $work
    set list [file join $work cells.list]
    set channel [open $list w]
    foreach job $jobs {
        puts $channel [join $job]
    }
    close $channel
    set script [magic_script $work $jobs]

    set bola_times {}
    set magic_times {}
    set bola_memory 0
    set magic_memory 0
    set statuses {}
    for {set i 0} {$i < $repeats} {incr i} {
        lassign [timed [list env TMPDIR=$work [file join $root bin bola] --list $list] \
            [file join $work bola.log]] seconds kilobytes status
        if {$status ni {0 1}} {
            error "$name: Bola exited $status (log [file join $work bola.log])"
        }
        lappend bola_times $seconds
        lappend statuses $status
        set bola_memory [expr {max($bola_memory, $kilobytes)}]

        lassign [timed [magic_command $script] [file join $work magic.log]] reference kilobytes status
        if {$status != 0} {
            error "$name: Magic exited $status (log [file join $work magic.log])"
        }
        lappend magic_times $reference
        set magic_memory [expr {max($magic_memory, $kilobytes)}]
        puts "$name: Bola $seconds s, Magic $reference s"
    }
    return [list $bola_times $magic_times $bola_memory $magic_memory [lsort -unique $statuses]]
}

# REPORT

proc bench::row {name repeats result bound} {
    lassign $result bola_times magic_times bola_memory magic_memory statuses
    set bola [median $bola_times]
    set magic [median $magic_times]
    set ratio [ratio $bola $magic]
    set verdict [expr {$ratio <= $bound ? "met" : "not met"}]
    return "| $name | $repeats | $bola s, [expr {$bola_memory / 1024}] MiB | $magic s, [expr {$magic_memory / 1024}] MiB | $ratio | $bound ($verdict) | [join $statuses {, }] |"
}

proc bench::main {arguments} {
    variable root
    lassign $arguments work output
    if {$work eq "" || $output eq ""} {
        error "usage: bench.tcl WORK OUTPUT"
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set sram [file join $::env(PDK_ROOT) sky130A libs.ref sky130_sram_macros]
    set library [file join $kit lef sky130_fd_sc_hd.lef]
    set cells [lsort [glob -directory [file join $kit mag] sky130_fd_sc_hd__*.mag]]

    set cases {}
    lappend cases mux2_1 5 1.5 [list [list [file join $kit mag sky130_fd_sc_hd__mux2_1.mag] $library sky130_fd_sc_hd__mux2_1]]
    lappend cases "437 hd cells, one list" 3 3 [lmap path $cells {list $path $library [file rootname [file tail $path]]}]
    foreach gds [lsort [glob -directory [file join $sram gds] *.gds]] {
        set cell [file rootname [file tail $gds]]
        lappend cases "$cell (GDS)" 1 3 [list [list $gds [file join $sram lef $cell.lef] $cell]]
    }

    # The file is written again after every input, so that a bench stopped
    # early still leaves the inputs it finished.
    set rows {}
    set index 0
    set left [expr {[llength $cases] / 4}]
    foreach {name repeats bound jobs} $cases {
        set result [compare $name $jobs $repeats [file join $work [incr index]]]
        lappend rows [row $name $repeats $result $bound]
        write $output $rows [incr left -1]
    }
}

proc bench::write {output rows left} {
    variable root
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $root status --porcelain -- bola bin]] eq "" ? "" : " with uncommitted changes to bola/ or bin/"}]
    set channel [open $output w]
    puts $channel "# Speed"
    puts $channel ""
    puts $channel "`make bench` ran on commit $commit$dirty, with [set cores [exec nproc]] core[expr {$cores == 1 ? {} : {s}}] to run on, each run on one core at a time. Bola and Magic's own load and `lef write` of the same input alternate. Each time is the median of its runs, and each memory figure the largest resident size of any of them. Magic writes a cell's LEF in its default mode and a macro's with `-hide`, after `gds read`. A run whose status is 1 had findings, which are reported in doc/kit_findings.md."
    puts $channel ""
    puts $channel "| input | runs | Bola | Magic | ratio | bound | Bola's status |"
    puts $channel "|---|---|---|---|---|---|---|"
    foreach row $rows {
        puts $channel $row
    }
    if {$left > 0} {
        puts $channel ""
        puts $channel "The bench had $left more input[expr {$left == 1 ? {} : {s}}] to run when this file was written."
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main $argv} message]} {
        puts stderr "bench: error: $message"
        exit 2
    }
}
