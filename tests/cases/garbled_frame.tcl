# A frame whose strap width is no number, which the assembly must name
# before it writes any array.
namespace eval template {
    variable grid 0.005
    variable height 2.72
    variable met2_offset 0.17
    variable met2_pitch 0.34
    variable via1_cut 0.15
    variable strap_width 0.32x
}
