namespace eval slices {
    variable here [file dirname [file normalize [info script]]]
    variable ports {}               ;# cell -> ports drawn in it
    variable layouts {
        dp_and2_tapped {{0 dp_tapend dp_and2 dp_tapend}}
        dp_and2_x3     {{0 dp_tapend dp_and2 dp_and2 dp_and2 dp_tapend}}
        dp_rows_vdd    {{0 dp_tapend dp_and2 dp_and2 dp_and2 dp_tapend}
                        {1 dp_tapend dp_and2 dp_and2 dp_and2 dp_tapend}}
        dp_rows_vss    {{1 dp_tapend dp_and2 dp_and2 dp_and2 dp_tapend}
                        {0 dp_tapend dp_and2 dp_and2 dp_and2 dp_tapend}}
    }
    variable slices {dp_tapend dp_and2}
}

foreach file {template.tcl draw.tcl assemble.tcl dp_tapend.tcl dp_and2.tcl} {
    source [file join $::slices::here $file]
}

proc slices::known {} {
    variable slices
    variable layouts
    return [concat $slices [dict keys $layouts]]
}

# The cells a list needs, slices before the arrays made of them.
proc slices::order {names} {
    variable layouts
    set needed {}
    foreach name $names {
        if {$name ni [known]} {
            error "build: unknown cell $name (known: [known])"
        }
        if {[dict exists $layouts $name]} {
            foreach row [dict get $layouts $name] {
                foreach cell [lrange $row 1 end] {
                    if {$cell ni $needed} {
                        lappend needed $cell
                    }
                }
            }
        }
    }
    foreach name $names {
        if {$name ni $needed} {
            lappend needed $name
        }
    }
    return $needed
}

proc slices::build {name} {
    variable layouts
    variable ports
    set ::draw::ports {}
    if {[dict exists $layouts $name]} {
        assemble $name [dict get $layouts $name]
    } else {
        set scratch ${name}_scratch
        draw::new_cell $scratch
        $name $name
        draw::finish $scratch $name
    }
    dict set ports $name $::draw::ports
}

proc slices::write {name folder} {
    foreach kind {mag gds lef} {
        file mkdir [file join $folder $kind]
    }
    magic::load $name
    magic::gds write [file join $folder gds $name]
    magic::lef write [file join $folder lef $name] -pinonly
    set here [pwd]
    cd [file join $folder mag]
    magic::save $name
    cd $here
}

proc slices::main {} {
    set names $::env(DP_CELLS)
    set folder $::env(DP_BUILD)
    template::check
    set order [order $names]
    foreach name $order {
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
