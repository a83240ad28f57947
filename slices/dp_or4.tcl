proc slices::dp_or4 {name} {
    set width $::template::pitch
    set wn $::template::wmin
    set lmin $::template::lmin
    set ny $::template::nrow_y
    set py $::template::prow_y
    draw::frame $width

    # DEVICES
    # MPP stands over MNF and MPI over MNI, each on the nfet's pad, so the
    # keeper has the only pad in the pfet row. MPP's diffusion is level with
    # the keeper's, so that one met1 height reaches both drains.
    set foot [draw::mos nfet_01v8 MNF 0.645 $ny $wn $lmin]
    set left [slices::dp_or4_pair MNA MNB 1.645]
    set right [slices::dp_or4_pair MNC MND 3.125]
    set mni [draw::mos nfet_01v8 MNI 4.605 $ny $wn $lmin]
    set mpp_y [expr {$py + 0.5 - 0.31}]
    set mpp [draw::mos pfet_01v8 MPP 0.465 $mpp_y $wn $lmin 0]
    set wide 0.84
    set mpi_y [expr {$::template::pdiff_top - $wide - 0.31}]
    set mpi [draw::mos pfet_01v8 MPI 4.425 $mpi_y $wide $lmin 0]
    set mpk [draw::mos pfet_01v8_hvt MPK 5.50 $py $::template::keeper_w $::template::keeper_l]

    # SHARED GATE
    draw::shared_gate $foot $mpp

    # FOOT NODE
    draw::to_rail [dict get $foot left] VSS
    set bar_y 0.56                  ;# the nfet row's met1 bar, 0.445 to 0.675
    set columns {}
    foreach contact [list [dict get $foot right] [dict get $left middle] [dict get $right middle]] {
        set x [draw::mid $contact x]
        draw::cut mcon 0.17 $x $bar_y
        lappend columns $x
    }
    draw::rect met1 [expr {[lindex $columns 0] - 0.145}] [expr {$bar_y - 0.115}] \
        [expr {[lindex $columns end] + 0.145}] [expr {$bar_y + 0.115}]

    # DYNAMIC NODE, RISERS
    # Each riser stands 0.17 um from the pad beside it. Between the pairs the
    # whole gap is filled, because a riser standing alone there would leave
    # notches of 0.11 um against the two contacts.
    set across [draw::mid [dict get $mpk left] y]
    set top [expr {$across + 0.085}]

    lassign [dict get $left begin] . bottom
    set x2 [expr {[lindex [dict get $left pads] 0 0] - 0.17}]
    draw::rect li1 [expr {$x2 - 0.17}] $bottom $x2 $top

    lassign [dict get $left end] x1 bottom
    lassign [dict get $right begin] . . x2 y2
    draw::rect li1 $x1 $bottom $x2 $y2
    set middle [expr {($x1 + $x2) / 2.0}]
    draw::rect li1 [expr {$middle - 0.085}] $bottom [expr {$middle + 0.085}] $top

    lassign [dict get $right end] . bottom
    set last [expr {[lindex [dict get $right pads] end 2] + 0.17}]
    draw::rect li1 $last $bottom [expr {$last + 0.17}] $top
    lassign [dict get $mni gate] gx1 gy1 . gy2
    draw::rect li1 $last $gy1 [expr {$gx1 + 0.01}] $gy2

    # DYNAMIC NODE, TO MPP AND MPK
    # li1 runs from MPP's drain over the pull-downs at the height of the
    # keeper's contacts, and met1 carries it over MPI to the keeper.
    lassign [dict get $mpp right] x1
    draw::rect li1 $x1 [expr {$across - 0.085}] [expr {$last + 0.17}] $top
    set xr [expr {$last + 0.085}]
    set xk [draw::mid [dict get $mpk left] x]
    draw::cut mcon 0.17 $xr $across
    draw::cut mcon 0.17 $xk $across
    draw::rect met1 [expr {$xr - 0.115}] [expr {$across - 0.145}] \
        [expr {$xk + 0.115}] [expr {$across + 0.145}]
    draw::to_rail [dict get $mpp left] VDD

    # INVERTER
    set output [draw::inverter $mni $mpi right]

    # KEEPER
    lassign [dict get $mpk gate] kx1 ky1 kx2 ky2
    draw::rect li1 $output $ky1 $kx1 $ky2
    draw::to_rail [dict get $mpk right] VDD

    # CLOCK
    draw::clock_tap $foot

    # PORTS
    # Track 11 would put the Y contact 0.07 um from MNI's pad, so Y leaves the
    # output riser at pin height for track 12.
    set y_track 12
    set y_x [::template::met2_track $y_track]
    draw::rect li1 $output $gy1 [expr {$y_x + 0.085}] $gy2
    draw::pin_stack A 4 1 input
    draw::pin_stack B 5 2 input
    draw::pin_stack C 7 3 input
    draw::pin_stack D 8 4 input
    draw::clock_port $width 5
    draw::pin_stack Y $y_track 6 output
    draw::rail_ports $width 7 8
}

# Two nfets of W 0.42 and L 0.15 sharing their middle column, drawn from
# one-finger generator cells 0.48 um apart with their gate contacts off. Each
# gate gets a pad 0.27 um wide, so that the two pads keep the 0.21 um poly
# spacing. The pad sits 0.08 um higher than the generator's own. Its li1 must
# overlap the contact by 0.08 um above and below, and at the generator's
# height it would come within 0.10 um of the li1 on the source and drain
# contacts (li.3).
proc slices::dp_or4_pair {first second x} {
    set w $::template::wmin
    set l $::template::lmin
    set y $::template::nrow_y
    set pitch 0.48
    set bottom [expr {$y + 0.13}]
    set top [expr {$bottom + $w}]
    set cy1 [expr {$bottom - 0.02}]
    set cy2 [expr {$top + 0.02}]
    set cut_bottom [expr {$top + 0.27}]
    set cut_top [expr {$cut_bottom + 0.17}]

    set pads {}
    foreach name [list $first $second] origin [list $x [expr {$x + $pitch}]] {
        set ux [draw::units $origin]
        set uy [draw::units $y]
        magic::box values $ux $uy $ux $uy
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l m 1 nf 1 guard 0 \
            topc 0 botc 0 viasrc 0 viadrn 0 viagate 0

        # PAD
        set centre [expr {$origin + 0.29 + $l / 2.0}]
        draw::rect poly [expr {$centre - 0.135}] [expr {$top + 0.13}] \
            [expr {$centre + 0.135}] [expr {$cut_top + 0.08}]
        set pad [list [expr {$centre - 0.085}] [expr {$cut_bottom - 0.08}] \
            [expr {$centre + 0.085}] [expr {$cut_top + 0.08}]]
        draw::rect li1 {*}$pad
        draw::rect polycont [expr {$centre - 0.085}] $cut_bottom [expr {$centre + 0.085}] $cut_top
        lappend pads $pad
    }

    set end [expr {$x + $pitch}]
    return [dict create \
        begin [list [expr {$x + 0.06}] $cy1 [expr {$x + 0.23}] $cy2] \
        middle [list [expr {$x + 0.35 + $l}] $cy1 [expr {$end + 0.23}] $cy2] \
        end [list [expr {$end + 0.35 + $l}] $cy1 [expr {$end + 0.52 + $l}] $cy2] \
        pads $pads]
}
