proc slices::dp_tapend {name} {
    set width $::template::tapend_width
    set height $::template::height
    set inset $::template::tap_inset
    set x [expr {$width / 2.0}]
    draw::frame $width

    # P-TAP
    set bottom $inset
    draw::centred psubdiff $::template::tap_width $::template::tap_height $x $bottom
    draw::cut psubdiffcont $::template::mcon_size $x $bottom
    draw::to_rail [list [expr {$x - 0.085}] [expr {$bottom - 0.085}] [expr {$x + 0.085}] [expr {$bottom + 0.165}]] VSS

    # N-TAP
    set top [expr {$height - $inset}]
    draw::centred nsubdiff $::template::tap_width $::template::tap_height $x $top
    draw::cut nsubdiffcont $::template::mcon_size $x $top
    draw::to_rail [list [expr {$x - 0.085}] [expr {$top - 0.165}] [expr {$x + 0.085}] [expr {$top + 0.085}]] VDD

    draw::clock_port $width 1
    draw::rail_ports $width 2 3
}
