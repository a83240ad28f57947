namespace eval template {
    variable grid 0.005             ;# MANUFACTURINGGRID of the technology LEF

    # FRAME
    variable pitch 4.08             ;# bit pitch, 12 met2 tracks
    variable height 2.72            ;# slice height, 8 met1 tracks and 4 met3 tracks
    variable rail_width 0.26        ;# met1 rail inside each edge
    variable rail_contact 0.18      ;# mcon centre from the edge, 0.095 clear of it
    variable well_bottom 1.36       ;# n-well from here to the top edge
    variable tapend_width 1.02      ;# dp_tapend, three met2 tracks
    variable clkdrv_width 6.46      ;# dp_clkdrv, 19 met2 tracks
    variable tap_bits 6             ;# one-bit slices between two dp_tapend
    variable tap_reach 14.0         ;# farthest diffusion from a tap, 1 um inside LU.2 and LU.3

    # CLOCK LINE AND PIN ROW
    variable clk_y 1.53             ;# centre, on met1 track 4
    variable clk_width 0.28
    variable pin_y 1.02             ;# centre of every signal pin, on met3 track 1

    # TRACKS
    # The met2 tracks are the datapath's own, not the technology LEF's 0.46 um.
    variable met1_offset 0.17
    variable met1_pitch 0.34
    variable met2_offset 0.17
    variable met2_pitch 0.34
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

    # DOMINO STAGE
    variable chain_pitch 0.48       ;# least gate spacing in a chain, pad poly 0.27 and poly.2 0.21
    variable pad_clearance 0.25     ;# chain pad licon over the li1 of the columns beside it, 0.17 of li1 between (li.3)
    variable step_reach 0.25        ;# wide diffusion past its gate beside a narrower device, 0.08 from its poly (poly.4)
    variable inverter_w 0.84        ;# MPI
    variable keeper_top 2.35        ;# keeper diffusion, its hvtp then ends 0.19 under the top edge
    variable crossing_y 1.575       ;# bottom of the X li1 under the CLK line, 0.17 over a W 0.64 pad at licon.14
    variable output_y 2.11          ;# Y met1 to the keeper's pad, 0.17 under the rail's widening at its mcons
    variable output_track 2         ;# Y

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

    # SLICE WIDTHS
    variable met2_pitch
    variable pitch
    variable tapend_width
    variable clkdrv_width
    foreach name {pitch tapend_width clkdrv_width} {
        set value [set $name]
        if {![multiple $value $met2_pitch]} {
            error "template: $name = $value is not a whole number of met2 tracks ($met2_pitch um)"
        }
    }

    # TAPS
    variable tap_bits
    variable tap_reach
    if {![string is integer -strict $tap_bits] || $tap_bits < 1} {
        error "template: tap_bits = $tap_bits is no whole number of bits"
    }
    set reach [tap_distance $tap_bits]
    if {$reach > $tap_reach + 1e-9} {
        error "template: tap_bits = $tap_bits puts diffusion [format %.3f $reach] um from a tap,\
            more than tap_reach = $tap_reach um"
    }
    return 1
}

# Distance along the row from the diffusion farthest from both taps of a
# group of bits to the nearer tap centre. With an even number of bits the
# middle of the group falls on a bit edge, and the nearest diffusion stands
# edge_clearance inside the bit. With an odd number it falls over diffusion.
proc template::tap_distance {bits} {
    variable pitch
    variable tapend_width
    variable edge_clearance
    set half [expr {($bits * $pitch + $tapend_width) / 2.0}]
    if {$bits % 2 == 0} {
        return [expr {$half - $edge_clearance}]
    }
    return $half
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
