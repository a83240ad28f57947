proc slices::dp_mux2 {name} {
    set width $::template::pitch
    set wn $::template::wmin
    set select_w 0.64
    draw::frame $width

    # PULL-DOWN CHAIN
    # MND1 and MND0 stand 0.68 apart, so that the X riser fits between their pads.
    set nfets [draw::chain nfet_01v8 [list \
        [list MNI 0.68 $wn] [list MNF 1.16 $wn] [list MNS 1.64 $select_w] \
        [list MND1 2.12 $wn] [list MND0 2.80 $wn] [list MNSN 3.40 $select_w]]]
    set columns [dict get $nfets columns]

    # The last F column is cut to the contacts of a narrow device, so that
    # SN's pad li1 can reach down to its pin mcon.
    lassign [dict get $nfets MND0 diff] . bottom . top
    set foot_end [draw::trim_column [lindex $columns end] \
        [expr {$bottom + 0.06}] [expr {$top - 0.06}]]

    set head [draw::domino_head $nfets 6]
    set pads [dict create]
    foreach device {MNS MND1 MND0 MNSN} {
        dict set pads $device [draw::chain_pad [dict get $nfets $device]]
    }

    # FOOT NODE
    draw::foot_bar [list [lindex $columns 2] $foot_end]

    # KEEPER
    set drain [draw::keeper $width 2.85 [dict get $head output]]

    # DYNAMIC NODE
    # X rises from the column between the data devices, 0.17 clear of both
    # pads, into the keeper's drain, and the crossing from the head meets it.
    draw::dynamic_node $head [lindex $columns 4] [dict get $pads MND1] $drain

    # PORTS
    draw::input_pin D0 8 1 [dict get $pads MND0]
    draw::input_pin D1 6 2 [dict get $pads MND1]
    draw::input_pin S 4 3 [dict get $pads MNS]
    draw::input_pin SN 10 4 [dict get $pads MNSN]
    draw::clock_port $width 5
    draw::rail_ports $width 7 8
}
