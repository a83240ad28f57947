proc slices::dp_and2 {name} {
    set width $::template::pitch
    set wn $::template::wmin
    set lmin $::template::lmin
    set ny $::template::nrow_y
    set py $::template::prow_y
    draw::frame $width

    # DEVICES
    # MPP sits halfway between the A and B pads, so that its gate contact
    # clears both in npc. MPI has no gate contact, and its poly runs down into
    # the pad of MNI, which it shares.
    set foot [draw::mos nfet_01v8 MNF 0.40 $ny $wn $lmin]
    set mnb [draw::mos nfet_01v8 MNB 1.705 $ny $wn $lmin]
    set mna [draw::mos nfet_01v8 MNA 3.085 $ny $wn $lmin]
    set mni [draw::mos nfet_01v8 MNI 4.505 $ny $wn $lmin]
    set mpp [draw::mos pfet_01v8 MPP 2.215 $py $wn $lmin]
    set wide 0.84
    set mpi_y [expr {$::template::pdiff_top - $wide - 0.31}]
    set mpi [draw::mos pfet_01v8 MPI 4.325 $mpi_y $wide $lmin 0]
    set mpk [draw::mos pfet_01v8_hvt MPK 5.40 $py $::template::keeper_w $::template::keeper_l]

    # STACK
    draw::to_rail [dict get $foot left] VSS
    draw::jumper [dict get $foot right] [dict get $mnb left]
    draw::jumper [dict get $mnb right] [dict get $mna left]

    # DYNAMIC NODE, LOWER HALF
    lassign [dict get $mna right] x1 y1 x2 y2
    lassign [dict get $mna gate] ax1 ay1 ax2 ay2
    lassign [dict get $mni gate] gx1 gy1 gx2 gy2
    set jog [expr {$x2 + 0.03}]
    set bar [expr {$ay2 + 0.17}]
    draw::rect li1 $x1 $y1 [expr {$jog + 0.17}] $y2
    draw::rect li1 $jog $y1 [expr {$jog + 0.17}] [expr {$bar + 0.17}]
    draw::rect li1 $jog $gy1 $gx1 $gy2

    # DYNAMIC NODE, UP PAST MPP
    # li1 climbs beside the MPP pad and under the CLK line to the MPP drain.
    lassign [dict get $mpp gate] px1 py1 px2 py2
    lassign [dict get $mpp right] rx1 ry1 rx2 ry2
    set climb [expr {$px2 + 0.17}]
    draw::rect li1 $climb $bar [expr {$jog + 0.17}] [expr {$bar + 0.17}]
    draw::rect li1 $climb $bar [expr {$climb + 0.17}] [expr {$ry1 + 0.17}]
    draw::rect li1 $rx1 $ry1 [expr {$climb + 0.17}] [expr {$ry1 + 0.17}]

    # INVERTER
    set output [draw::inverter $mni $mpi right]

    # KEEPER
    lassign [dict get $mpk gate] kx1 ky1 kx2 ky2
    draw::rect li1 $output $ky1 $kx1 $ky2
    draw::to_rail [dict get $mpk right] VDD

    # DYNAMIC NODE, MPP TO KEEPER
    draw::to_rail [dict get $mpp left] VDD
    set xp [draw::mid [dict get $mpp right] x]
    set xk [draw::mid [dict get $mpk left] x]
    set yc [draw::mid [dict get $mpk left] y]
    draw::cut mcon 0.17 $xp $yc
    draw::cut mcon 0.17 $xk $yc
    draw::rect met1 [expr {$xp - 0.115}] [expr {$yc - 0.145}] [expr {$xk + 0.115}] [expr {$yc + 0.145}]

    # CLOCK
    # The MPP gate contact lies inside the CLK line.
    draw::clock_tap $foot
    draw::cut mcon 0.17 [dict get $mpp centre] [draw::mid [dict get $mpp gate] y]

    # PORTS
    draw::pin_stack A 7 1 input
    draw::pin_stack B 4 2 input
    draw::clock_port $width 3
    draw::pin_stack Y 11 4 output
    draw::rail_ports $width 5 6
}
