package require tcltest
namespace import tcltest::*

namespace eval slices {}
source [file join $::root slices template.tcl]

# Sets one template number for the body of a test and puts it back after.
proc with_template {name value body} {
    set saved [set ::template::$name]
    set ::template::$name $value
    try {
        uplevel 1 $body
    } finally {
        set ::template::$name $saved
    }
}

# ROWS AND TRACKS

test template-height-rows {H one grid step over four met3 tracks is named} -body {
    with_template height 2.725 { template::check }
} -returnCodes error -result {template: height = 2.725 is not a whole multiple of 0.68 um}

test template-height-under {H one grid step under four met3 tracks is named} -body {
    with_template height 2.715 { template::check }
} -returnCodes error -result {template: height = 2.715 is not a whole multiple of 0.68 um}

test template-height-met1 {H on the met1 tracks but an odd number of them is named} -body {
    with_template height 2.38 { template::check }
} -returnCodes error -result {template: height = 2.38 is not a whole multiple of 0.68 um}

test template-height-whole {H of three met3 tracks passes the row check} -body {
    with_template height 2.04 { template::check }
} -result 1

test template-clk-off {a CLK centre one grid step above met1 track 4 is named} -body {
    with_template clk_y 1.535 { template::check }
} -returnCodes error -result {template: clk_y = 1.535 is off the met1 tracks (0.17 + k x 0.34 um)}

test template-clk-under {a CLK centre one grid step below met1 track 4 is named} -body {
    with_template clk_y 1.525 { template::check }
} -returnCodes error -result {template: clk_y = 1.525 is off the met1 tracks (0.17 + k x 0.34 um)}

test template-pin-off {a pin row one grid step above met3 track 1 is named} -body {
    with_template pin_y 1.025 { template::check }
} -returnCodes error -result {template: pin_y = 1.025 is off the met3 tracks (0.34 + k x 0.68 um)}

test template-pin-met1 {a pin row on a met1 track between met3 tracks is named} -body {
    with_template pin_y 1.19 { template::check }
} -returnCodes error -result {template: pin_y = 1.19 is off the met3 tracks (0.34 + k x 0.68 um)}

test template-grid-first {a height off the grid is named as off the grid} -body {
    with_template height 2.7225 { template::check }
} -returnCodes error -result {template: height = 2.7225 is off the 0.005 um manufacturing grid}

# SLICE WIDTHS

test template-pitch-over {a pitch one grid step over twelve met2 tracks is named} -body {
    with_template pitch 4.085 { template::check }
} -returnCodes error -result {template: pitch = 4.085 is not a whole number of met2 tracks (0.34 um)}

test template-pitch-under {a pitch one grid step under twelve met2 tracks is named} -body {
    with_template pitch 4.075 { template::check }
} -returnCodes error -result {template: pitch = 4.075 is not a whole number of met2 tracks (0.34 um)}

test template-pitch-lcm {a pitch of 0.46 um tracks only is named} -body {
    with_template pitch 4.14 { template::check }
} -returnCodes error -result {template: pitch = 4.14 is not a whole number of met2 tracks (0.34 um)}

test template-tapend-off {a dp_tapend one grid step wider than three tracks is named} -body {
    with_template tapend_width 1.025 { template::check }
} -returnCodes error -result {template: tapend_width = 1.025 is not a whole number of met2 tracks (0.34 um)}

test template-clkdrv-off {a dp_clkdrv one grid step narrower than 19 tracks is named} -body {
    with_template clkdrv_width 6.455 { template::check }
} -returnCodes error -result {template: clkdrv_width = 6.455 is not a whole number of met2 tracks (0.34 um)}

# TAPS

test template-tap-distance {the farthest diffusion of a tap group against the hand sum} -body {
    # six bits: (6 x 4.08 + 1.02) / 2 - 0.315, the middle on a bit edge
    # seven bits: (7 x 4.08 + 1.02) / 2, the middle over a bit's diffusion
    list [format %.3f [template::tap_distance 6]] [format %.3f [template::tap_distance 7]]
} -result {12.435 14.790}

test template-tap-bits-over {seven bits between taps put diffusion past tap_reach} -body {
    with_template tap_bits 7 { template::check }
} -returnCodes error -result {template: tap_bits = 7 puts diffusion 14.790 um from a tap, more than tap_reach = 14.0 um}

test template-tap-reach-under {a tap_reach one grid step under the six-bit distance refuses six bits} -body {
    with_template tap_reach 12.43 { template::check }
} -returnCodes error -result {template: tap_bits = 6 puts diffusion 12.435 um from a tap, more than tap_reach = 12.43 um}

test template-tap-reach-equal {a tap_reach equal to the six-bit distance passes} -body {
    with_template tap_reach 12.435 { template::check }
} -result 1

test template-tap-bits-half {half a bit between taps is named} -body {
    with_template tap_bits 6.5 { template::check }
} -returnCodes error -result {template: tap_bits = 6.5 is no whole number of bits}

test template-tap-bits-none {no bit between taps is named} -body {
    with_template tap_bits 0 { template::check }
} -returnCodes error -result {template: tap_bits = 0 is no whole number of bits}
