proc slices::dp_tapend {name} {
    set width $::template::tapend_width
    set height $::template::height
    set x [expr {$width / 2.0}]
    draw::frame $width

    # P-TAP
    draw::centred psubdiff 0.41 0.41 $x 0.51
    draw::cut psubdiffcont 0.17 $x 0.51
    draw::to_rail [list [expr {$x - 0.085}] 0.43 [expr {$x + 0.085}] 0.675] VSS

    # N-TAP
    set top [expr {$height - 0.51}]
    draw::centred nsubdiff 0.41 0.41 $x $top
    draw::cut nsubdiffcont 0.17 $x $top
    draw::to_rail [list [expr {$x - 0.085}] [expr {$top - 0.165}] [expr {$x + 0.085}] $top] VDD

    draw::clock_port $width 1
    draw::rail_ports $width 2 3
}
