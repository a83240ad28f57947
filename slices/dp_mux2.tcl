proc slices::dp_mux2 {name} {
    set width $::template::pitch
    set wn $::template::wmin
    set select_w 0.64
    set lmin $::template::lmin
    set ny $::template::nrow_y
    set py $::template::prow_y
    draw::frame $width

    # DEVICES
    # The origins put every pin mcon on its met2 track, so a device cannot move
    # alone. The pfets are drawn without gate contacts: MPP and MPI take their
    # gates from the pads of MNF and MNI below them, and MPK gets a pad of its
    # own between the MNS and MNF pads.
    set mnd1 [draw::mos nfet_01v8 MND1 0.815 $ny $wn $lmin]
    set mns [draw::mos nfet_01v8 MNS 1.815 $ny $select_w $lmin]
    set foot [draw::mos nfet_01v8 MNF 3.425 $ny $wn $lmin]
    set mni [draw::mos nfet_01v8 MNI 4.425 $ny $wn $lmin]
    set mnd0 [draw::mos nfet_01v8 MND0 5.425 $ny $wn $lmin]
    set mnsn [draw::mos nfet_01v8 MNSN 6.425 $ny $select_w $lmin]
    set pfet_y [expr {$py + 0.19}]  ;# diffusion at 1.86, as with a generator pad
    set mpk [draw::mos pfet_01v8_hvt MPK 1.395 $pfet_y $::template::keeper_w $::template::keeper_l 0]
    set mpp [draw::mos pfet_01v8 MPP 3.245 $pfet_y $wn $lmin 0]
    set wide 0.84
    set mpi_y [expr {$::template::pdiff_top - $wide - 0.31}]
    set mpi [draw::mos pfet_01v8 MPI 4.245 $mpi_y $wide $lmin 0]

    # STACKS
    draw::jumper [dict get $mnd1 right] [dict get $mns left]
    draw::jumper [dict get $mns right] [dict get $foot left]
    draw::jumper [dict get $mnd0 right] [dict get $mnsn left]
    draw::to_rail [dict get $foot right] VSS

    # FOOT NODE
    set bar 0.56                    ;# centre of the nfet row's met1 bar
    set xf [draw::mid [dict get $foot left] x]
    set xs [draw::mid [dict get $mnsn right] x]
    draw::cut mcon 0.17 $xf $bar
    draw::cut mcon 0.17 $xs $bar
    draw::rect met1 [expr {$xf - 0.145}] [expr {$bar - 0.115}] [expr {$xs + 0.145}] [expr {$bar + 0.115}]

    # SELECT PADS
    # The W 0.64 pads sit above the pin row, so each select pin drops beside
    # its device and runs into the pad at pad height.
    dp_mux2_select $mns [lindex [dict get $mnd1 gate] 2]
    dp_mux2_select $mnsn [lindex [dict get $mnd0 gate] 2]

    # DYNAMIC NODE, LEFT END UP TO MPK
    set yc [draw::mid [dict get $mpk left] y]
    lassign [dict get $mnd1 left] x1 y1 x2 y2
    lassign [dict get $mpk left] kx1 ky1 kx2 ky2
    set climb [expr {$x1 - 0.2}]
    draw::rect li1 $climb $y1 $x2 $y2
    draw::rect li1 $climb $y1 [expr {$climb + 0.17}] [expr {$ky1 + 0.17}]
    draw::rect li1 $climb $ky1 $kx2 [expr {$ky1 + 0.17}]

    # DYNAMIC NODE, RIGHT END TO MNI
    lassign [dict get $mnd0 left] x1 y1 x2 y2
    lassign [dict get $mni gate] gx1 gy1 gx2 gy2
    set riser [expr {$x1 - 0.2}]
    draw::rect li1 $riser $y1 $x2 $y2
    draw::rect li1 $riser $y1 [expr {$riser + 0.17}] [expr {$yc + 0.085}]
    draw::rect li1 $gx2 $gy1 [expr {$riser + 0.17}] $gy2

    # DYNAMIC NODE, PFET ROW
    set xk [draw::mid [dict get $mpk left] x]
    set xp [draw::mid [dict get $mpp right] x]
    set xr [expr {$riser + 0.085}]
    foreach x [list $xk $xp $xr] {
        draw::cut mcon 0.17 $x $yc
    }
    draw::rect met1 [expr {$xk - 0.115}] [expr {$yc - 0.145}] [expr {$xr + 0.115}] [expr {$yc + 0.145}]
    draw::to_rail [dict get $mpk right] VDD
    draw::to_rail [dict get $mpp left] VDD

    # INVERTER
    # Y leaves MNI on its left, so that X can reach the pad from the right.
    set output [draw::inverter $mni $mpi left]

    # KEEPER
    # The MPK pad keeps its npc 0.27 um clear of the raised MNS pad, and Y runs
    # to it at pad height under the MPP contacts.
    set pad_x [expr {[lindex [dict get $mns gate] 2] + 0.02 + 0.27 + 0.185}]
    lassign [dp_mux2_keeper_pad $mpk $pad_x] kx1 ky1 kx2 ky2
    draw::rect li1 $kx1 $ky1 [expr {$output + 0.17}] $ky2

    # CLOCK
    draw::shared_gate $foot $mpp
    draw::clock_tap $foot

    # PORTS
    draw::pin_stack D0 12 1 input
    draw::pin_stack D1 2 2 input
    draw::pin_stack S 3 3 input
    draw::pin_stack SN 13 4 input
    draw::clock_port $width 5
    draw::pin_stack Y 9 6 output
    draw::rail_ports $width 7 8
}

# li1 from the pin row up into the raised pad of a select device. The drop
# stands 0.17 um clear of the data pad on its left and of the select
# device's own contact column on its right.
proc slices::dp_mux2_select {device edge} {
    lassign [dict get $device gate] gx1 gy1 gx2 gy2
    set x1 [expr {$edge + 0.17}]
    set x2 [expr {[lindex [dict get $device left] 0] - 0.17}]
    draw::rect li1 $x1 [expr {$::template::pin_y - 0.085}] $x2 $gy2
    draw::rect li1 $x1 $gy1 $gx1 $gy2
}

# Gate pad of a pfet drawn without one: poly, licon and li1 as the generator
# draws them in the pfet pad row, centred on x and joined to the bottom of the
# gate stripe, which must reach over the pad's left edge. Returns the li1.
proc slices::dp_mux2_keeper_pad {device x} {
    lassign [dict get $device gate] gx1 gy1 gx2 gy2
    set py $::template::prow_y
    set left [expr {$x - 0.165}]
    set right [expr {$x + 0.165}]
    if {$left < $gx1 || $left >= $gx2} {
        error "draw: pad at $x um does not meet the gate from $gx1 to $gx2 um"
    }
    draw::rect poly $left [expr {$py + 0.015}] $right [expr {$py + 0.345}]
    draw::rect poly $left [expr {$py + 0.34}] [expr {min($right, $gx2)}] [expr {$gy1 + 0.01}]
    draw::cut polycont 0.17 $x [expr {$py + 0.18}]
    set li [list $left [expr {$py + 0.095}] $right [expr {$py + 0.265}]]
    draw::rect li1 {*}$li
    return $li
}
