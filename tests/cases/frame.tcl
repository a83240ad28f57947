# The assembly tests read this frame instead of slices/template.tcl, so that
# their expected rectangles and limits stay fixed when the template changes.
namespace eval template {
    variable grid 0.005
    variable height 2.72
    variable tap_bits 6
    variable met2_offset 0.17
    variable met2_pitch 0.34
    variable via1_cut 0.15
    variable strap_width 0.32
}
