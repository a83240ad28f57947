package require tcltest
namespace import tcltest::*
source [file join $::root tests helpers.tcl]

namespace eval slices {}
source [file join $::root slices template.tcl]
source [file join $::root slices draw.tcl]

# LEAST WIDTH

test mos-nfet-narrow {an nfet one grid step under 0.42 um is refused} -body {
    draw::mos nfet_01v8 MNX 0 0 0.415 0.15
} -returnCodes error -result {draw: MNX (nfet_01v8) width 0.415 um is under the least width 0.42 um}

test mos-pfet-narrow {a pfet one grid step under 0.42 um is refused} -body {
    draw::mos pfet_01v8 MPX 0 0 0.415 0.15
} -returnCodes error -match glob -result {*MPX (pfet_01v8) width 0.415 um is under the least width*}

test mos-keeper-narrow {the hvt keeper under 0.42 um is refused} -body {
    draw::mos pfet_01v8_hvt MPK 0 0 0.40 1.0
} -returnCodes error -match glob -result {*MPK (pfet_01v8_hvt) width 0.40 um*}

test mos-short {a length one grid step under 0.15 um is refused} -body {
    draw::mos nfet_01v8 MNX 0 0 0.42 0.145
} -returnCodes error -match glob -result {*length 0.145 um is under the least length 0.15 um}

test mos-unknown {an unknown device kind is refused} -body {
    draw::mos nfet_99v9 MNX 0 0 0.42 0.15
} -returnCodes error -result {draw: unknown device nfet_99v9}

# GRID

test units-on-grid {a length on the 0.005 um grid converts exactly} -body {
    list [draw::units 4.08] [draw::units 0.195] [draw::units 0.005]
} -result {816 39 1}

test units-off-grid {half a grid step is refused} -body {
    draw::units 0.1925
} -returnCodes error -result {draw: 0.1925 um is off the 0.005 um grid}

test template-on-grid {the template as written is on the grid} -body {
    template::check
} -result 1

test template-off-grid {a template number half a step off the grid is named} -setup {
    set saved $template::pitch
    set template::pitch 4.0825
} -body {
    template::check
} -cleanup {
    set template::pitch $saved
} -returnCodes error -result {template: pitch = 4.0825 is off the 0.005 um manufacturing grid}

test template-garbled {a template number that is no number is named} -setup {
    set saved $template::clk_y
    set template::clk_y 1.53x
} -body {
    template::check
} -cleanup {
    set template::clk_y $saved
} -returnCodes error -result {template: clk_y is not a number: 1.53x}

test empty-rectangle {an empty rectangle is refused} -body {
    draw::rect met1 1.0 0 1.0 0.26
} -returnCodes error -match glob -result {draw: empty rectangle*}

# BUILD IN MAGIC

test build-narrow-nfet {a slice drawn with a 0.41 um nfet stops the build and writes no cell} -body {
    lassign [build_copy narrow_nfet "dp_tapend dp_and2" narrow_nfet.patch] status output files
    list $status [build_error $output] $files
} -result {1 {error: draw: MNB (nfet_01v8) width 0.41 um is under the least width 0.42 um} {}}

test build-unknown-cell {an unknown slice name stops the build and writes no cell} -body {
    lassign [build_copy unknown "dp_and2 dp_nand9"] status output files
    list $status [string match "error: build: unknown cell dp_nand9 (known: *)" [build_error $output]] $files
} -result {1 1 {}}

test build-off-grid {a template number off the grid stops the build and writes no cell} -body {
    lassign [build_copy off_grid "dp_tapend" off_grid_pitch.patch] status output files
    list $status [build_error $output] $files
} -result {1 {error: template: pitch = 4.0825 is off the 0.005 um manufacturing grid} {}}

test build-no-list {a build with no list of cells stops and writes nothing} -body {
    lassign [build_copy no_list -] status output files
    list $status [string match "error: *DP_CELLS*" [build_error $output]] $files
} -result {1 1 {}}

test build-port-file {a slice's port file lists its ports in index order with direction and use} -body {
    lassign [build_copy ports dp_tapend] status output files
    set channel [open [file join $::root build tests ports out ports dp_tapend.ports]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $status [lmap line $lines {
        list [lindex $line 0] [lindex $line 1] [llength $line] {*}[lrange $line 6 7]
    }]
} -result {0 {{CLK met1 8 input clock} {VDD met1 8 inout power} {VSS met1 8 inout ground}}}

test build-height-off-rows {an H one grid step off four met3 tracks stops the build and writes no cell} -body {
    lassign [build_copy height_off_rows "dp_tapend dp_and2" height_off_rows.patch] status output files
    list $status [build_error $output] $files
} -result {1 {error: template: height = 2.725 is not a whole multiple of 0.68 um} {}}

test build-clk-off-track {a CLK line one grid step off its met1 track stops the build and writes no cell} -body {
    lassign [build_copy clk_off_track "dp_tapend dp_and2" clk_off_track.patch] status output files
    list $status [build_error $output] $files
} -result {1 {error: template: clk_y = 1.535 is off the met1 tracks (0.17 + k x 0.34 um)} {}}

test build-pin-off-track {a pin row one grid step off its met3 track stops the build and writes no cell} -body {
    lassign [build_copy pin_off_track "dp_tapend dp_and2" pin_off_track.patch] status output files
    list $status [build_error $output] $files
} -result {1 {error: template: pin_y = 1.025 is off the met3 tracks (0.34 + k x 0.68 um)} {}}

test build-pitch-off-tracks {a pitch one grid step off twelve met2 tracks stops the build and writes no cell} -body {
    lassign [build_copy pitch_off_tracks "dp_tapend dp_and2" pitch_off_tracks.patch] status output files
    list $status [build_error $output] $files
} -result {1 {error: template: pitch = 4.085 is not a whole number of met2 tracks (0.34 um)} {}}

test build-tap-bits-far {seven bits between taps stop the build and write no cell} -body {
    lassign [build_copy tap_bits_far "dp_tapend dp_and2" tap_bits_far.patch] status output files
    list $status [build_error $output] $files
} -result {1 {error: template: tap_bits = 7 puts diffusion 14.790 um from a tap, more than tap_reach = 14.0 um} {}}

test build-clkdrv-past-edge {a driver chain pushed past the side clearance stops the build and writes no cell} -body {
    lassign [build_copy clkdrv_past_edge "dp_tapend dp_clkdrv" clkdrv_past_edge.patch] status output files
    list $status [build_error $output] $files
} -result {1 {error: dp_clkdrv: diffusion from 1.050 to 6.620 um is closer than 0.315 um to a side edge of the 6.46 um slice} {}}

test build-clkdrv-left-edge {a driver chain pulled past the left side clearance stops the build and writes no cell} -body {
    lassign [build_copy clkdrv_left_edge "dp_tapend dp_clkdrv" clkdrv_left_edge.patch] status output files
    list $status [build_error $output] $files
} -result {1 {error: dp_clkdrv: diffusion from 0.030 to 5.600 um is closer than 0.315 um to a side edge of the 6.46 um slice} {}}

test input-pin-distance {an input pin neither near nor far from its pad is refused} -body {
    draw::input_pin A 6 1 {2.035 0.935 2.205 1.265} beside
} -returnCodes error -result {draw: pin A is beside from its pad, not near or far}
