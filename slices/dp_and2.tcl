proc slices::dp_and2 {name} {
    set width $::template::pitch
    set wn $::template::wmin
    draw::frame $width

    # PULL-DOWN CHAIN
    set nfets [draw::chain nfet_01v8 [list \
        [list MNI 0.68 $wn] [list MNF 1.16 $wn] [list MNB 1.64 $wn] [list MNA 2.12 $wn]]]
    set head [draw::domino_head $nfets 4]
    set pad_b [draw::chain_pad [dict get $nfets MNB]]
    set pad_a [draw::chain_pad [dict get $nfets MNA]]

    # KEEPER
    # Its diffusion ends at the right side clearance, and its pad keeps 0.22
    # of li1 from the X riser.
    set length [expr {0.58 + $::template::keeper_l}]
    set keeper_x [expr {$width - $::template::edge_clearance - $length}]
    set drain [draw::keeper $keeper_x 2.85 [dict get $head output]]

    # DYNAMIC NODE
    # X rises from MNA's drain beside its pad into the keeper's drain, and the
    # crossing from the head meets it on the way.
    set riser [expr {[lindex $pad_a 2] + 0.17}]
    draw::riser [lindex [dict get $nfets columns] end] $riser [lindex $drain 3]
    lassign [dict get $head crossing] x1 y1 . y2
    draw::rect li1 $x1 $y1 [expr {$riser + 0.17}] $y2
    lassign $drain dx1 . dx2 dy2
    draw::rect li1 $dx1 $y1 $dx2 $dy2

    # PORTS
    draw::input_pin A 6 1 $pad_a
    draw::input_pin B 4 2 $pad_b
    draw::clock_port $width 3
    draw::rail_ports $width 5 6
}
