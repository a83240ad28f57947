namespace eval slices {
    variable here [file dirname [file normalize [info script]]]
    variable ports {}               ;# cell -> ports drawn in it
    variable slices {dp_tapend dp_and2 dp_or4 dp_mux2 dp_clkdrv}
}

foreach file {template.tcl draw.tcl} {
    source [file join $::slices::here $file]
}

proc slices::check_names {names} {
    variable slices
    foreach name $names {
        if {$name ni $slices} {
            error "build: unknown cell $name (known: $slices)"
        }
    }
}

proc slices::build {name} {
    variable ports
    set ::draw::ports {}
    set scratch ${name}_scratch
    draw::new_cell $scratch
    $name $name
    draw::finish $scratch $name
    dict set ports $name $::draw::ports
}

# A length in Magic's internal units, written in um without trailing zeros
proc slices::um {units} {
    set value [expr {$units / double($::draw::scale)}]
    return [regsub {\.?0+$} [format %.3f $value] {}]
}

# The assembly outside Magic reads the ports from this file, one line each in
# port index order: name, layer, rectangle in um, direction and use.
proc slices::write_ports {name file} {
    variable ports

    # In batch mode the port command needs a box, even to look up an index.
    magic::box values 0 0 0 0
    set lines {}
    foreach port [dict get $ports $name] {
        lassign $port label layer rectangle direction use
        set numbers {}
        foreach value $rectangle {
            lappend numbers [um [draw::units $value]]
        }
        lappend lines [list [magic::port $label index] "$label $layer [join $numbers] $direction $use"]
    }
    set channel [open $file w]
    foreach line [lsort -integer -index 0 $lines] {
        puts $channel [lindex $line 1]
    }
    close $channel
}

proc slices::write {name folder} {
    foreach kind {mag gds lef ports} {
        file mkdir [file join $folder $kind]
    }
    magic::load $name
    magic::gds write [file join $folder gds $name]
    magic::lef write [file join $folder lef $name] -pinonly
    write_ports $name [file join $folder ports $name.ports]
    set here [pwd]
    cd [file join $folder mag]
    magic::save $name
    cd $here
}

proc slices::main {} {
    set names $::env(DP_CELLS)
    set folder $::env(DP_BUILD)
    template::check
    check_names $names
    foreach name $names {
        uplevel #0 [list source [file join $::slices::here $name.tcl]]
    }
    foreach name $names {
        build $name
    }
    foreach name $names {
        write $name $folder
    }
}

if {[catch {slices::main} message options]} {
    puts stderr "error: $message"
    if {[info exists ::env(DP_TRACE)]} {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
exit 0
