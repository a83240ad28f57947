package require tcltest

set started [clock seconds]
set here [file dirname [file normalize [info script]]]
set ::root [file dirname $here]
tcltest::configure -testdir $here -verbose {body error}

# KNOWN MISSES
# A test named in tests/misses may fail without failing the run.
set misses {}
set listed [file join $here misses]
if {[file exists $listed]} {
    set file [open $listed]
    foreach line [split [read $file] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend misses [lindex $line 0]
    }
    close $file
}

# FAILURES BY NAME
set ::failures {}
set ::failed_before 0
trace add execution tcltest::test leave [list apply {{command args} {
    if {$::tcltest::numTests(Failed) > $::failed_before} {
        lappend ::failures [lindex $command 1]
    }
    set ::failed_before $::tcltest::numTests(Failed)
}}]

foreach test [lsort [glob -directory $here *.test]] {
    source $test
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)

# PYTHON TESTS
# tests/run.py prints one line for each test and then the number it ran. A run
# that cannot start, crashes or prints anything else fails as a whole.
proc python_interpreter {} {
    foreach name {PYTHON PYTHON_EXE} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            return $::env($name)
        }
    }
    return python3
}

set python [python_interpreter]
set python_passed 0
set python_failed {}
set python_ran -1
set status [catch {exec $python [file join $here run.py] 2>@stderr} output]
foreach line [split $output \n] {
    if {[regexp {^passed (\S+)$} $line -> name]} {
        incr python_passed
    } elseif {[regexp {^failed (\S+)$} $line -> name]} {
        lappend python_failed $name
    } elseif {[regexp {^ran (\d+)$} $line -> count]} {
        set python_ran $count
    } elseif {$line ne ""} {
        set status 1
    }
}
if {$status || $python_ran != $python_passed + [llength $python_failed]} {
    puts "the Python tests did not run through with $python: [lindex [split $output \n] end]"
    lappend python_failed python
}
incr passed $python_passed
incr failed [llength $python_failed]
lappend ::failures {*}$python_failed

set unlisted {}
if {$passed + $failed == 0} {
    puts "no test ran"
    lappend unlisted none
}
foreach name $::failures {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
foreach name $misses {
    if {$name ni $::failures} {
        puts "listed miss passes now, so tests/misses must drop it: $name"
        lappend unlisted $name
    }
}
tcltest::cleanupTests 1
puts [format "stage unit: %.1f min" [expr {([clock seconds] - $started) / 60.0}]]
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
