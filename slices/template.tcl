namespace eval template {
    variable grid 0.005             ;# MANUFACTURINGGRID of the technology LEF

    # FRAME
    variable pitch 7.82             ;# bit pitch, 23 met1 tracks and 17 met2 tracks
    variable height 2.72            ;# slice height, 8 met1 tracks and 4 met3 tracks
    variable rail_width 0.26        ;# met1 rail inside each edge
    variable rail_contact 0.18      ;# mcon centre from the edge, 0.095 clear of it
    variable well_bottom 1.36       ;# n-well from here to the top edge
    variable tapend_width 0.92      ;# dp_tapend, two met2 tracks
    variable tap_bits 3             ;# one-bit slices between two dp_tapend

    # CLOCK LINE AND PIN ROW
    variable clk_y 1.53             ;# centre, on met1 track 4
    variable clk_width 0.28
    variable pin_y 1.02             ;# centre of every signal pin, on met3 track 1

    # TRACKS
    variable met1_offset 0.17
    variable met1_pitch 0.34
    variable met2_offset 0.23
    variable met2_pitch 0.46
    variable met3_offset 0.34
    variable met3_pitch 0.68

    # PIN PADS
    variable pad_met2 {0.28 0.37}   ;# met2 landing of M2M3_PR
    variable pad_met1 {0.32 0.26}   ;# met1 landing of M1M2_PR
    variable via1_size 0.26         ;# drawn via1, one 0.15 cut inside Magic's 0.055 border
    variable via1_cut 0.15          ;# the same cut as written to GDS
    variable mcon_size 0.17

    # DEVICES
    variable wmin 0.42              ;# least nfet and pfet width without the standard-cell marker
    variable lmin 0.15
    variable keeper_w 0.42
    variable keeper_l 1.00
    variable nrow_y 0.195           ;# generator origin of the nfet row
    variable prow_y 1.36            ;# generator origin of the pfet row
    variable pdiff_top 2.405        ;# highest pfet diffusion edge, psdm then ends 0.19 under the edge
    variable edge_clearance 0.315   ;# least distance from a side edge to diffusion
    variable implant_inset 0.19     ;# nsdm, psdm and hvtp stay this far inside every edge
    variable tap_inset 0.52         ;# least distance from the top or bottom edge to a tap centre
    variable tap_width 0.25         ;# across the row, licon enclosed by 0.04
    variable tap_height 0.41        ;# licon enclosed by 0.12 (licon.7)

    # STRAPS
    variable strap_width 0.32
}

# Stops on any number off the manufacturing grid, and on a frame whose rows
# would not keep their tracks, so that no cell is drawn from it.
proc template::check {} {
    variable grid
    foreach name [info vars ::template::*] {
        set short [namespace tail $name]
        if {$short eq "grid"} continue
        foreach value [set $name] {
            if {![string is double -strict $value]} {
                error "template: $short is not a number: $value"
            }
            if {![multiple $value $grid]} {
                error "template: $short = $value is off the $grid um manufacturing grid"
            }
        }
    }

    # ROWS AND TRACKS
    variable height
    variable met1_offset
    variable met1_pitch
    variable met3_offset
    variable met3_pitch
    variable clk_y
    variable pin_y
    if {![multiple $height $met3_pitch]} {
        error "template: height = $height is not a whole multiple of $met3_pitch um"
    }
    if {![multiple [expr {$clk_y - $met1_offset}] $met1_pitch]} {
        error "template: clk_y = $clk_y is off the met1 tracks ($met1_offset + k x $met1_pitch um)"
    }
    if {![multiple [expr {$pin_y - $met3_offset}] $met3_pitch]} {
        error "template: pin_y = $pin_y is off the met3 tracks ($met3_offset + k x $met3_pitch um)"
    }
    return 1
}

proc template::multiple {value step} {
    set steps [expr {$value / $step}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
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
