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
