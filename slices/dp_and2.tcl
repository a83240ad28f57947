proc slices::dp_and2 {name} {
    set width $::template::pitch
    set wn $::template::wmin
    set lmin $::template::lmin
    set ny $::template::nrow_y
    set py $::template::prow_y
    draw::frame $width

    # DEVICES
    set foot [draw::mos nfet_01v8 MNF 0.40 $ny $wn $lmin]
    set mnb [draw::mos nfet_01v8 MNB 1.705 $ny $wn $lmin]
    set mna [draw::mos nfet_01v8 MNA 3.085 $ny $wn $lmin]
    set mni [draw::mos nfet_01v8 MNI 4.505 $ny $wn $lmin]
    set mpp [draw::mos pfet_01v8 MPP 2.60 $py $wn $lmin]
    set mpi [draw::mos pfet_01v8 MPI 4.325 $py 0.84 $lmin]
    set mpk [draw::mos pfet_01v8_hvt MPK 5.40 $py $::template::keeper_w $::template::keeper_l]

    # STACK
    draw::to_rail [dict get $foot left] VSS
    draw::jumper [dict get $foot right] [dict get $mnb left]
    draw::jumper [dict get $mnb right] [dict get $mna left]

    # DYNAMIC NODE, LOWER HALF
    lassign [dict get $mna right] x1 y1 x2 y2
    lassign [dict get $mni gate] gx1 gy1 gx2 gy2
    set jog [expr {$x2 + 0.03}]
    draw::rect li1 $x1 $y1 [expr {$jog + 0.17}] $y2
    draw::rect li1 $jog $y1 [expr {$jog + 0.17}] $gy2
    draw::rect li1 $jog $gy1 $gx1 $gy2

    # INVERTER
    draw::to_rail [dict get $mni left] VSS
    draw::to_rail [dict get $mpi left] VDD
    lassign [dict get $mpi gate] px1 py1 px2 py2
    draw::rect li1 $gx1 $gy2 $gx2 $py1
    lassign [dict get $mni right] x1 y1 x2 y2
    set output [expr {$x2 + 0.03}]
    draw::rect li1 $x1 $y1 [expr {$output + 0.17}] $y2
    lassign [dict get $mpi right] x1 ty1 x2 ty2
    draw::rect li1 $x1 $ty1 [expr {$output + 0.17}] $ty2
    draw::rect li1 $output $y1 [expr {$output + 0.17}] $ty2

    # KEEPER
    lassign [dict get $mpk gate] kx1 ky1 kx2 ky2
    draw::rect li1 $output $ky1 $kx1 $ky2
    draw::to_rail [dict get $mpk right] VDD

    # DYNAMIC NODE, UPPER HALF
    draw::to_rail [dict get $mpp left] VDD
    set xp [draw::mid [dict get $mpp right] x]
    set xk [draw::mid [dict get $mpk left] x]
    set yc [draw::mid [dict get $mpk left] y]
    set xg [dict get $mpi centre]
    set yg [draw::mid [dict get $mpi gate] y]
    draw::cut mcon 0.17 $xp $yc
    draw::cut mcon 0.17 $xk $yc
    draw::cut mcon 0.17 $xg $yg
    draw::rect met1 [expr {$xp - 0.115}] [expr {$yc - 0.145}] [expr {$xk + 0.115}] [expr {$yc + 0.145}]
    draw::rect met1 $px1 [expr {$yg - 0.115}] $px2 [expr {$yc + 0.145}]

    # CLOCK
    set clk_top [expr {$::template::clk_y + $::template::clk_width / 2.0}]
    set clk_bottom [expr {$::template::clk_y - $::template::clk_width / 2.0}]
    lassign [dict get $foot gate] fx1 fy1 fx2 fy2
    set xf [dict get $foot centre]
    draw::cut mcon 0.17 $xf [draw::mid [dict get $foot gate] y]
    draw::rect met1 $fx1 [expr {$fy1 - 0.045}] $fx2 $clk_bottom
    lassign [dict get $mpp gate] cx1 cy1 cx2 cy2
    draw::cut mcon 0.17 [dict get $mpp centre] [draw::mid [dict get $mpp gate] y]
    draw::rect met1 $cx1 $clk_top $cx2 [expr {$cy2 + 0.03}]

    # PORTS
    draw::pin_stack A 7 1 1 input
    draw::pin_stack B 4 1 2 input
    draw::clock_port $width 3
    draw::pin_stack Y 11 1 4 output
    draw::rail_ports $width 5 6
}
