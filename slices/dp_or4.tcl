proc slices::dp_or4 {name} {
    set width $::template::pitch
    set wn $::template::wmin
    draw::frame $width

    # PULL-DOWN CHAIN
    set nfets [draw::chain nfet_01v8 [list \
        [list MNI 0.68 $wn] [list MNF 1.16 $wn] [list MNA 1.64 $wn] \
        [list MNB 2.32 $wn] [list MNC 2.80 $wn] [list MND 3.28 $wn]]]
    set head [draw::domino_head $nfets 6]
    foreach device {MNA MNB MNC MND} {
        dict set pads $device [draw::chain_pad [dict get $nfets $device]]
    }
    lassign [dict get $nfets columns] . . foot_a dynamic_a foot_b dynamic_b foot_c

    # KEEPER
    set drain [draw::keeper $width 2.85 [dict get $head output]]

    # DYNAMIC NODE
    # X rises between the MNA and MNB pads into the crossing from the head,
    # which runs on to the keeper's drain.
    set riser [expr {[lindex [dict get $pads MNA] 2] + 0.17}]
    lassign [dict get $head crossing] x1 y1 . y2
    draw::riser $dynamic_a $riser $y2
    lassign $drain dx1 . dx2 dy2
    draw::rect li1 $x1 $y1 $dx2 $y2
    draw::rect li1 $dx1 $y1 $dx2 $dy2
    slices::dp_or4_return $dynamic_a $dynamic_b $foot_b

    # FOOT NODE
    # The return above trims the middle F column, and would erase an mcon
    # drawn on that column before it.
    draw::foot_bar [list $foot_a $foot_b $foot_c]

    # PORTS
    draw::input_pin A 4 1 [dict get $pads MNA]
    draw::input_pin B 6 2 [dict get $pads MNB]
    draw::input_pin C 8 3 [dict get $pads MNC]
    draw::input_pin D 10 4 [dict get $pads MND] far
    draw::clock_port $width 5
    draw::rail_ports $width 7 8
}

# The second X column joins the first in li1 under the chain, beneath the VSS
# rail. The F column between them keeps its contact 0.17 of li1 above it.
proc slices::dp_or4_return {first second between} {
    set bottom [expr {$::template::rail_contact - $::template::mcon_size / 2.0}]
    set top [expr {$bottom + 0.17}]
    lassign $first x1 y1 x2
    draw::rect li1 $x1 $bottom $x2 $y1
    lassign $second x3 y3 x4
    draw::rect li1 $x3 $bottom $x4 $y3
    draw::rect li1 $x1 $bottom $x4 $top
    lassign $between . . . column_top
    draw::trim_column $between [expr {$top + 0.17 + 0.08}] [expr {$column_top - 0.08}]
}
