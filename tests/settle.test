package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches settle.tcl]

# a ramp of 1 mV/ns per segment slope with a decaying error after each switch
proc trace {switches amplitudes taus {count_to 4}} {
    set rows {}
    set code 0
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 1e-9}]
        set out [expr {0.4 + 0.1e6 * $time}]
        set code 0
        foreach switch $switches amplitude $amplitudes tau $taus {
            if {$time >= $switch} {
                incr code
                set out [expr {$out + $amplitude * exp(-($time - $switch) / $tau)}]
            }
        }
        set code [lindex {0 1 3 2 6} [expr {min($code, $count_to)}]]
        set bits [list [expr {($code & 1) * 1.8}] [expr {(($code >> 1) & 1) * 1.8}] [expr {(($code >> 2) & 1) * 1.8}]]
        lappend rows [concat $time $out $bits]
    }
    return $rows
}

set switches {1.0e-6 1.6e-6 2.2e-6 3.0e-6}

test known-settle {20 mV decaying with 20 ns reaches 2 mV after 46 ns} -body {
    set rows [trace $switches {0.02 0.02 0.02 0.02} {20e-9 20e-9 20e-9 20e-9}]
    expr {abs([settle::worst $rows 0.9] - 20e-9 * log(10)) < 1.5e-9}
} -result 1

test worst-first {the slowest switch first is the one reported} -body {
    set rows [trace $switches {0.02 0.02 0.02 0.02} {40e-9 10e-9 10e-9 10e-9}]
    expr {abs([settle::worst $rows 0.9] - 40e-9 * log(10)) < 1.5e-9}
} -result 1

test worst-last {the slowest switch last is the one reported} -body {
    set rows [trace $switches {0.02 0.02 0.02 0.02} {10e-9 10e-9 10e-9 40e-9}]
    expr {abs([settle::worst $rows 0.9] - 40e-9 * log(10)) < 1.5e-9}
} -result 1

test undershoot {a negative excursion counts the same} -body {
    set rows [trace $switches {-0.02 -0.02 -0.02 -0.02} {20e-9 20e-9 20e-9 20e-9}]
    expr {abs([settle::worst $rows 0.9] - 20e-9 * log(10)) < 1.5e-9}
} -result 1

test transitional-code {a code seen for a fraction of a nanosecond is not a switch} -body {
    set rows [trace $switches {0.02 0.02 0.02 0.02} {20e-9 20e-9 20e-9 20e-9}]
    set index [expr {int(round(1.6e-6 / 1e-9))}]
    lset rows $index 3 0.0
    expr {abs([settle::worst $rows 0.9] - 20e-9 * log(10)) < 1.5e-9}
} -result 1

test code-falls {a code that falls back and holds has no figure} -body {
    set rows [trace $switches {0.02 0.02 0.02 0.02} {20e-9 20e-9 20e-9 20e-9}]
    for {set step 1700} {$step < 1710} {incr step} {
        lset rows $step 2 0.0
        lset rows $step 3 0.0
    }
    settle::worst $rows 0.9
} -returnCodes error -match glob -result {segment code steps from 2 to 0*}

test clean-switch {a switch with no excursion settles at once} -body {
    set rows [trace $switches {0 0 0 0} {20e-9 20e-9 20e-9 20e-9}]
    settle::worst $rows 0.9
} -result 0.0

test three-switches {a trace with three switches has no figure} -body {
    set rows [trace $switches {0.02 0.02 0.02 0.02} {20e-9 20e-9 20e-9 20e-9} 3]
    settle::worst $rows 0.9
} -returnCodes error -match glob -result {3 capacitor switches*}

test unused-code {a held code outside the count's sequence has no figure} -body {
    set rows [trace $switches {0.02 0.02 0.02 0.02} {20e-9 20e-9 20e-9 20e-9}]
    for {set step 1900} {$step < 1910} {incr step} {
        lset rows $step 4 1.8
    }
    settle::worst $rows 0.9
} -returnCodes error -match glob -result {unused segment code*}

test missing-trace {a missing trace has no figure} -body {
    settle::read_trace [file join [temporaryDirectory] no_such_trace.dat]
} -returnCodes error -match glob -result {no trace at*}

test garbled-trace {a garbled row has no figure} -body {
    settle::read_trace [file join [file dirname [info script]] cases recovery_garbled.dat]
} -returnCodes error -match glob -result {garbled row*}

cleanupTests
