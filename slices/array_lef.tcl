namespace eval arrays {
    variable here [file dirname [file normalize [info script]]]
}

source [file join $::arrays::here draw.tcl]

proc arrays::read_ports {file} {
    if {![file isfile $file]} {
        error "lef: no port file $file"
    }
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set ports {}
    foreach line $lines {
        if {[llength $line] != 8} {
            error "lef: $file: cannot read: $line"
        }
        lappend ports $line
    }
    return $ports
}

# Magic keeps the labels and their pin rectangles through GDS, but not the
# direction and use, so every port is set again from the port file.
proc arrays::lef {name folder} {
    set gds [file join $folder gds $name.gds]
    if {![file isfile $gds]} {
        error "lef: no array layout $gds"
    }
    set ports [read_ports [file join $folder ports $name.ports]]

    # Every array holds the same slice cells, read from the same GDS, so the
    # copies already in memory are kept.
    magic::gds noduplicates true
    magic::gds read $gds
    magic::load $name
    magic::snap internal
    magic::drc off

    set names {}
    foreach port $ports {
        lassign $port label layer x1 y1 x2 y2 direction use
        if {$label ni $names} {
            lappend names $label
        }
        draw::box $x1 $y1 $x2 $y2
        magic::select clear
        magic::select area label
        set found [lindex [magic::what -list] 1]
        if {[llength $found] != 1 || [lindex $found 0 0] ne $label} {
            set texts [lmap item $found {lindex $item 0}]
            error "lef: $name: label $label on $layer $x1 $y1 $x2 $y2 selects {$texts}, not $label alone"
        }
        magic::port index [expr {[lsearch -exact $names $label] + 1}]
        magic::port class $direction
        magic::port use $use
    }
    magic::select clear
    magic::lef write [file join $folder lef $name] -pinonly
}

proc arrays::main {} {
    set names $::env(DP_ARRAYS)
    set folder $::env(DP_BUILD)
    if {[llength $names] == 0} {
        error "lef: DP_ARRAYS names no array"
    }
    file mkdir [file join $folder lef]
    foreach name $names {
        lef $name $folder
    }
}

if {[catch {arrays::main} message options]} {
    puts stderr "error: $message"
    if {[info exists ::env(DP_TRACE)]} {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
exit 0
