package require tcltest
namespace import tcltest::*

source [file join $::root bola bench.tcl]

test bench-median-odd {the median of three unequal times, in both orders} -body {
    list [bench::median {3.1 1.2 2.5}] [bench::median {2.5 1.2 3.1}] [bench::median {1.2 3.1 2.5}]
} -result {2.5 2.5 2.5}

test bench-median-even {the median of two unequal times is their mean, in both orders} -body {
    list [bench::median {1.0 2.0}] [bench::median {2.0 1.0}]
} -result {1.5 1.5}

test bench-median-one {a single run is its own median} -body {
    bench::median {108.4}
} -result 108.4

test bench-median-empty {no time fails} -body {
    bench::median {}
} -returnCodes error -result {no time to take the median of}

test bench-median-garbled {a word among the times fails} -body {
    bench::median {1.0 fast 2.0}
} -returnCodes error -result {not a time: fast}

test bench-ratio {Bola's median over Magic's, and a zero reference fails} -body {
    list [bench::ratio 2.00 0.56] [bench::ratio 0.56 2.00] [catch {bench::ratio 1 0}]
} -result {3.57 0.28 1}
