namespace eval template {
    variable grid 0.005             ;# MANUFACTURINGGRID of the technology LEF

    # FRAME
    variable pitch 7.82             ;# bit pitch, 23 met1 tracks and 17 met2 tracks
    variable height 4.08            ;# slice height, 12 met1 tracks
    variable rail_width 0.26        ;# met1 rail inside each edge
    variable rail_contact 0.18      ;# mcon centre from the edge, 0.095 clear of it
    variable well_bottom 2.04       ;# n-well from here to the top edge
    variable tapend_width 0.92      ;# dp_tapend, two met2 tracks

    # CLOCK LINE
    variable clk_y 1.53             ;# centre, on met1 track 4
    variable clk_width 0.28

    # TRACKS
    variable met2_offset 0.23
    variable met2_pitch 0.46
    variable met3_offset 0.34
    variable met3_pitch 0.68

    # PIN PADS
    variable pad_met2 {0.28 0.37}   ;# met2 landing of M2M3_PR
    variable pad_met1 {0.32 0.26}   ;# met1 landing of M1M2_PR
    variable via1_size 0.26        ;# drawn via1, one 0.15 cut inside Magic's 0.055 border
    variable mcon_size 0.17

    # DEVICES
    variable wmin 0.42              ;# least nfet and pfet width without the standard-cell marker
    variable lmin 0.15
    variable keeper_w 0.42
    variable keeper_l 1.00
    variable nrow_y 0.195           ;# generator origin of the nfet row
    variable prow_y 2.04            ;# generator origin of the pfet row
    variable edge_clearance 0.30    ;# least distance from a side edge to diffusion

    # STRAPS
    variable strap_width 0.32
}

# Stops on any number off the manufacturing grid, so that no cell is drawn from it.
proc template::check {} {
    variable grid
    foreach name [info vars ::template::*] {
        set short [namespace tail $name]
        if {$short eq "grid"} continue
        foreach value [set $name] {
            if {![string is double -strict $value]} {
                error "template: $short is not a number: $value"
            }
            set steps [expr {$value / $grid}]
            if {abs($steps - round($steps)) > 1e-6} {
                error "template: $short = $value is off the $grid um manufacturing grid"
            }
        }
    }
    return 1
}

proc template::met2_track {k} {
    variable met2_offset
    variable met2_pitch
    return [expr {$met2_offset + $k * $met2_pitch}]
}

proc template::met3_track {k} {
    variable met3_offset
    variable met3_pitch
    return [expr {$met3_offset + $k * $met3_pitch}]
}
