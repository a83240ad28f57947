# Runs the slice build in Magic on a copy of slices/, after applying PATCH if
# one is given, and returns {status output files}.
proc build_copy {name cells {patch ""}} {
    set work [file join $::root build tests $name]
    file delete -force $work
    file mkdir $work
    file copy [file join $::root slices] [file join $work slices]
    if {$patch ne ""} {
        exec patch -s -p1 -d $work < [file join $::root tests cases $patch]
    }
    set out [file join $work out]
    file mkdir $out
    set magic [list magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
    set env_cells [expr {$cells eq "-" ? {} : [list DP_CELLS=$cells]}]
    set status [catch {
        exec env -u DP_CELLS {*}$env_cells DP_BUILD=$out {*}$magic \
            [file join $work slices build.tcl] 2>@1
    } output]
    set files [glob -nocomplain -directory $out -type f */*]
    return [list $status $output $files]
}

# The error line that the build prints
proc build_error {output} {
    foreach line [split $output \n] {
        if {[string match "error: *" $line]} {
            return $line
        }
    }
    return ""
}
