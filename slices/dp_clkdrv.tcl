namespace eval dp_clkdrv {
    variable first 2                ;# fingers of the first stage
    variable driver 10              ;# fingers of the row driver
    variable nfet_w 0.52
    variable pfet_w 0.80
    variable column 0.29            ;# contact column between two gates
    variable pin_track 1            ;# CK, off the end tracks that meet dp_tapend straps
    variable ckb_end 0.06           ;# CKB line past its end mcons (m1.5)
    variable met1_space 0.14        ;# CKB line to the CK pin's met1 pad (m1.2)

    # The gate bars keep their licons 0.19 um over the nfet diffusion
    # (licon.14) and 0.40 um under the pfet diffusion.
    variable bar {0.985 1.255}
    variable pad_top 1.285          ;# li1 over the poly licons
}

proc dp_clkdrv::pitch {} {
    variable column
    return [expr {$column + $::template::lmin}]
}

# The chain starts as far left as the CKB line allows, which puts the CK pad
# over column 0 and leaves the spare width on the right.
proc dp_clkdrv::left {} {
    variable pin_track
    variable column
    variable ckb_end
    variable met1_space
    set pad_edge [expr {[::template::met2_track $pin_track] + [lindex $::template::pad_met1 0] / 2.0}]
    set ckb_x [expr {$pad_edge + $met1_space + $::template::mcon_size / 2.0 + $ckb_end}]
    return [expr {$ckb_x - $column / 2.0 - [pitch]}]
}

proc dp_clkdrv::column_x {i} {
    variable column
    return [expr {[left] + $column / 2.0 + $i * [pitch]}]
}

proc dp_clkdrv::gate_x {i} {
    return [expr {[column_x [expr {$i - 1}]] + [pitch] / 2.0}]
}

proc dp_clkdrv::bar_y {} {
    variable bar
    return [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
}

# Poly licon on a gate bar at x, with li1 from bottom to the pad top
proc dp_clkdrv::gate_pad {x bottom} {
    variable pad_top
    draw::cut polycont $::template::mcon_size $x [bar_y]
    draw::rect li1 [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $pad_top
}

# Stops when the chain would bring diffusion closer to a side edge than the
# template allows, as a wider first stage or a pin further right would.
proc dp_clkdrv::check_fit {left right width} {
    set clearance $::template::edge_clearance
    if {$left < $clearance - 1e-9 || $right > $width - $clearance + 1e-9} {
        error [format "dp_clkdrv: diffusion from %.3f to %.3f um is closer than %.3f um\
            to a side edge of the %.2f um slice" $left $right $clearance $width]
    }
}

proc slices::dp_clkdrv {name} {
    set width $::template::clkdrv_width
    set length $::template::lmin
    set first $::dp_clkdrv::first
    set fingers [expr {$first + $::dp_clkdrv::driver}]
    set left [dp_clkdrv::left]
    set right [expr {[dp_clkdrv::column_x $fingers] + $::dp_clkdrv::column / 2.0}]
    dp_clkdrv::check_fit $left $right $width
    set nbottom [expr {$::template::nrow_y + 0.13}]
    set ntop [expr {$nbottom + $::dp_clkdrv::nfet_w}]
    set ptop $::template::pdiff_top
    set pbottom [expr {$ptop - $::dp_clkdrv::pfet_w}]
    lassign $::dp_clkdrv::bar bar_bottom bar_top
    set pad_bottom [expr {$::dp_clkdrv::pad_top - 0.33}]
    set half_cut [expr {$::template::mcon_size / 2.0}]
    draw::frame $width

    # DIFFUSION
    draw::rect ndiff $left $nbottom $right $ntop
    draw::rect pdiff $left $pbottom $right $ptop

    # GATES
    for {set i 1} {$i <= $fingers} {incr i} {
        set x [dp_clkdrv::gate_x $i]
        draw::rect poly [expr {$x - $length / 2.0}] [expr {$nbottom - 0.13}] \
            [expr {$x + $length / 2.0}] [expr {$ptop + 0.13}]
    }

    # FIRST STAGE COMB
    # Its one pad stands over the left source column on the CK track and
    # reaches down to the pin's mcon.
    set ck_x [::template::met2_track $::dp_clkdrv::pin_track]
    set ck_bottom [expr {$::template::pin_y - $half_cut}]
    set end [expr {[dp_clkdrv::gate_x $first] + $length / 2.0}]
    draw::rect poly [expr {$ck_x - 0.165}] $bar_bottom $end $bar_top
    dp_clkdrv::gate_pad $ck_x $ck_bottom

    # ROW DRIVER COMB
    # The combs end 0.29 um apart beside the shared source column, which
    # therefore gets no pad.
    set start [expr {[dp_clkdrv::gate_x [expr {$first + 1}]] - $length / 2.0}]
    set end [expr {[dp_clkdrv::column_x $fingers] + 0.165}]
    draw::rect poly $start $bar_bottom $end $bar_top
    set pads {}
    for {set i [expr {$first + 2}]} {$i <= $fingers} {incr i 2} {
        set x [dp_clkdrv::column_x $i]
        dp_clkdrv::gate_pad $x $pad_bottom
        draw::cut mcon $::template::mcon_size $x [dp_clkdrv::bar_y]
        lappend pads $x
    }

    # COLUMNS
    # A W 0.52 column holds one licon and a W 0.80 column two. The nfet
    # sources stop 0.17 um under the CK pad, which is the lowest pad.
    set source_top [expr {$ck_bottom - 0.17}]
    set ndc [list [expr {$nbottom + 0.06}] [expr {$source_top - 0.08}]]
    set pdc [list [expr {$pbottom + 0.06}] [expr {$ptop - 0.06}]]
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [dp_clkdrv::column_x $i]
        set x1 [expr {$x - 0.085}]
        set x2 [expr {$x + 0.085}]
        draw::rect ndiffc $x1 [lindex $ndc 0] $x2 [lindex $ndc 1]
        draw::rect pdiffc $x1 [lindex $pdc 0] $x2 [lindex $pdc 1]
        set nli [list $x1 [expr {[lindex $ndc 0] - 0.08}] $x2 $source_top]
        set pli [list $x1 [expr {[lindex $pdc 0] - 0.08}] $x2 [expr {[lindex $pdc 1] + 0.08}]]
        if {$i % 2 == 0} {
            draw::to_rail $nli VSS
            draw::to_rail $pli VDD
        } elseif {$i == 1} {
            draw::rect li1 $x1 [lindex $nli 1] $x2 [lindex $pli 3]
            draw::cut mcon $::template::mcon_size $x [dp_clkdrv::bar_y]
            set ckb_x $x
        } else {
            draw::rect li1 $x1 [lindex $nli 1] $x2 [lindex $pli 3]
            draw::cut mcon $::template::mcon_size $x $::template::clk_y
        }
    }

    # CKB
    set ckb_end $::dp_clkdrv::ckb_end
    draw::rect met1 [expr {$ckb_x - $half_cut - $ckb_end}] [expr {$bar_bottom + 0.02}] \
        [expr {[lindex $pads end] + $half_cut + $ckb_end}] [expr {$bar_top - 0.02}]

    # PORTS
    # CLK is the frame's met1 line, driven from here.
    draw::pin_stack CK $::dp_clkdrv::pin_track 1 input
    set clk_half [expr {$::template::clk_width / 2.0}]
    draw::port CLK met1 0 [expr {$::template::clk_y - $clk_half}] $width \
        [expr {$::template::clk_y + $clk_half}] 2 output clock
    draw::rail_ports $width 3 4
}
