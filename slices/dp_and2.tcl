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
    # Its pad keeps 0.22 of li1 from the X riser.
    set drain [draw::keeper $width 2.85 [dict get $head output]]

    # DYNAMIC NODE
    # X rises from MNA's drain beside its pad into the keeper's drain, and the
    # crossing from the head meets it on the way.
    draw::dynamic_node $head [lindex [dict get $nfets columns] end] $pad_a $drain

    # PORTS
    draw::input_pin A 6 1 $pad_a
    draw::input_pin B 4 2 $pad_b
    draw::clock_port $width 3
    draw::rail_ports $width 5 6
}
