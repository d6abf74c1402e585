package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. recon]
package require recon 1.0

set cases [file join $here cases]
set nominal [recon::nominal]

# case lines: vout seg range, then the expected segment, current (A) and saturation flag
proc recon_cases {name} {
    set channel [open [file join $::cases $name]]
    set rows {}
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 6} {
            close $channel
            error "case line of [llength $line] fields in $name: $line"
        }
        lappend rows $line
    }
    close $channel
    return $rows
}

# the literals carry ten digits, so 1e-8 of the current is tight against every term
proc recon_agrees {result segment current saturated} {
    expr {[dict get $result segment] == $segment && [dict get $result saturated] == $saturated
        && abs([dict get $result current] - $current) <= 1e-8 * abs($current) + 1e-18}
}

proc recon_misses {params rows} {
    set misses {}
    foreach row $rows {
        lassign $row vout code range segment current saturated
        set result [recon::current $params $vout $code $range]
        if {![recon_agrees $result $segment $current $saturated]} {
            lappend misses [list [lrange $row 0 2] $result]
        }
    }
    return $misses
}

proc recon_records {rows} {
    set text ""
    foreach row $rows {
        append text [lrange $row 0 2] "\n"
    }
    return $text
}

# the error code's first two words and the message, or "no error"
proc recon_error {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [lrange [dict get $options -errorcode] 0 1] $message
}

# known polyline

test recon-polyline {every segment and both sides of each breakpoint on the nominal polyline} -body {
    recon_misses $nominal [recon_cases recon_polyline.txt]
} -result {}

test recon-polyline-record {one record line gives the same dict as its fields} -body {
    recon::record $nominal "  0.70\t001  1 "
} -result [recon::current $nominal 0.70 001 1]

test recon-polyline-literal {segment 1 at 0.70 V is 50 nA} -body {
    set result [recon::record $nominal "0.70 001 1"]
    list [dict get $result segment] [dict get $result saturated] \
        [expr {abs([dict get $result current] - 50e-9) < 1e-15}]
} -result {1 0 1}

# segments in both orders

test recon-orders {ascending and descending records give the same answers, record by record} -setup {
    set rows [lsort -real -index 4 [recon_cases recon_polyline.txt]]
    set up [makeFile [recon_records $rows] recon_ascending.txt]
    set down [makeFile [recon_records [lreverse $rows]] recon_descending.txt]
} -body {
    set ascending [recon::file $nominal $up]
    set descending [recon::file $nominal $down]
    set misses {}
    foreach row $rows result $ascending other [lreverse $descending] {
        lassign $row vout code range segment current saturated
        if {$result ne $other || ![recon_agrees $result $segment $current $saturated]} {
            lappend misses [list $vout $code $range]
        }
    }
    list [llength $ascending] [llength $descending] $misses
} -cleanup {
    removeFile recon_ascending.txt
    removeFile recon_descending.txt
} -result {25 25 {}}

test recon-orders-segments {segments 4 down to 0 and 0 up to 4 read alike} -body {
    set records {{1.30 110 1} {1.10 010 1} {0.90 011 1} {0.70 001 1} {0.50 000 1}}
    set down {}
    foreach record $records {
        lappend down [recon::record $nominal $record]
    }
    set up {}
    foreach record [lreverse $records] {
        lappend up [recon::record $nominal $record]
    }
    expr {$down eq [lreverse $up]}
} -result 1

# garbled records

test recon-garbled-number {a non-numeric output} -body {
    recon_error {recon::record $nominal "1.2x 001 1"}
} -result {{RECON NUMBER} {non-numeric output "1.2x"}}

test recon-garbled-nan {nan is not an output} -body {
    recon_error {recon::record $nominal "nan 001 1"}
} -result {{RECON NUMBER} {non-numeric output "nan"}}

test recon-garbled-missing {a missing field} -body {
    recon_error {recon::record $nominal "0.70 001"}
} -result {{RECON FIELDS} {record "0.70 001" has 2 fields, not 3 (vout seg range)}}

test recon-garbled-empty {an empty record} -body {
    recon_error {recon::record $nominal ""}
} -result {{RECON FIELDS} {record "" has 0 fields, not 3 (vout seg range)}}

test recon-garbled-extra {an extra field} -body {
    recon_error {recon::record $nominal "0.70 001 1 1"}
} -result {{RECON FIELDS} {record "0.70 001 1 1" has 4 fields, not 3 (vout seg range)}}

test recon-garbled-unused {the three unused codes} -body {
    lmap code {100 101 111} {
        recon_error {recon::record $nominal "0.70 $code 1"}
    }
} -result {{{RECON CODE} {unused code 100}} {{RECON CODE} {unused code 101}} {{RECON CODE} {unused code 111}}}

test recon-garbled-code {a code that is not three bits} -body {
    lmap code {11 0011 012} {
        lindex [recon_error {recon::record $nominal "0.70 $code 1"}] 0
    }
} -result {{RECON CODE} {RECON CODE} {RECON CODE}}

test recon-garbled-linear-code {a linear record with a non-zero code} -body {
    recon_error {recon::record $nominal "0.70 011 0"}
} -result {{RECON RANGE} {linear range with code 011}}

test recon-garbled-linear-codes {every non-zero code is refused in the linear range} -body {
    lmap code {001 011 010 110} {
        lindex [recon_error {recon::record $nominal "0.70 $code 0"}] 0
    }
} -result {{RECON RANGE} {RECON RANGE} {RECON RANGE} {RECON RANGE}}

test recon-garbled-range {a range other than 0 and 1} -body {
    lmap range {2 -1 1.0 01} {
        lindex [recon_error {recon::record $nominal "0.70 001 $range"}] 0
    }
} -result {{RECON RANGE} {RECON RANGE} {RECON RANGE} {RECON RANGE}}

test recon-garbled-window-message {an output under segment 1's window} -body {
    recon_error {recon::record $nominal "0.55 001 1"}
} -result {{RECON WINDOW} {output 0.5500 V outside segment 1's window 0.5800..0.8460 V}}

# windows: tap_n - 20 mV to tap_n+1 + 46 mV, written out per segment
test recon-garbled-window-bounds {0.1 mV outside each bound fails, on and 0.1 mV inside is read} -body {
    set windows {000 0.38 0.646 001 0.58 0.846 011 0.78 1.046 010 0.98 1.246 110 1.18 {}}
    set report {}
    foreach {code low high} $windows {
        set outside [list [expr {$low - 0.0001}]]
        set inside [list $low [expr {$low + 0.0001}]]
        if {$high ne ""} {
            lappend outside [expr {$high + 0.0001}]
            lappend inside $high [expr {$high - 0.0001}]
        }
        foreach vout $outside {
            set code_message [recon_error {recon::record $nominal "$vout $code 1"}]
            if {[lindex $code_message 0] ne {RECON WINDOW}} {
                lappend report "$vout $code read: $code_message"
            }
        }
        foreach vout $inside {
            if {[catch {recon::record $nominal "$vout $code 1"} result]
                    || [dict get $result saturated]} {
                lappend report "$vout $code refused: $result"
            }
        }
    }
    return $report
} -result {}

test recon-garbled-window-over {segment 3 cannot read above vtop} -body {
    lindex [recon_error {recon::record $nominal "1.40 010 1"}] 0
} -result {RECON WINDOW}

# saturation

test recon-saturation-segment4 {segment 4 at and above vtop reads the current at vtop, 2.42 uA} -body {
    # (16.2 pF * 1.0 V - 11.36 pC) / 2 us = 4.84 pC / 2 us
    set misses {}
    foreach vout {1.40 1.42 1.45 1.60} {
        set result [recon::record $nominal "$vout 110 1"]
        if {![recon_agrees $result 4 2.42e-6 1]} {
            lappend misses $vout $result
        }
    }
    return $misses
} -result {}

test recon-saturation-under-vtop {segment 4 just under vtop is not saturated} -body {
    # (16.2 pF * 0.9999 V - 11.36 pC) / 2 us = (16.19838 - 11.36) pC / 2 us
    recon_agrees [recon::record $nominal "1.3999 110 1"] 4 2.41919e-6 0
} -result 1

test recon-saturation-linear {the linear range at and above vtop reads 100 nA, saturated} -body {
    # 0.2 pF * 1.0 V / 2 us
    lmap vout {1.40 1.43} {
        recon_agrees [recon::record $nominal "$vout 000 0"] 0 100e-9 1
    }
} -result {1 1}

test recon-saturation-rail {a linear output under vref - 200 mV is a railed OTA, saturated} -body {
    # the transistors read 0.0007 V at 2.5 uA in the linear range (ff, 1.98 V, 85 C)
    lmap vout {0.0007 0.1999 -0.01} {
        recon_agrees [recon::record $nominal "$vout 000 0"] 0 100e-9 1
    }
} -result {1 1 1}

test recon-saturation-rail-gap {a linear output between vref - 200 mV and vref - 20 mV is an error} -body {
    lmap vout {0.2001 0.30 0.3799} {
        lindex [recon_error {recon::record $nominal "$vout 000 0"}] 0
    }
} -result {{RECON WINDOW} {RECON WINDOW} {RECON WINDOW}}

test recon-saturation-linear-inside {the linear window starts at vref - 20 mV} -body {
    # 0.2 pF * -0.0199 V / 2 us
    recon_agrees [recon::record $nominal "0.3801 000 0"] 0 -1.99e-9 0
} -result 1

test recon-saturation-vmax {an OTA that clips under vtop saturates at vmax} -body {
    # vmax 1.35 V: (16.2 pF * 0.95 V - 11.36 pC) / 2 us = (15.39 - 11.36) pC / 2 us
    set params [dict replace $nominal vmax 1.35]
    recon_agrees [recon::record $params "1.36 110 1"] 4 2.015e-6 1
} -result 1

# corner parameter file

test recon-corner {hand-worked records against a corner with every term of the law} -body {
    set corner [recon::load [file join $cases recon_params_corner.txt]]
    recon_misses $corner [recon_cases recon_corner.txt]
} -result {}

test recon-corner-window {the windows follow the corner's taps} -body {
    set corner [recon::load [file join $cases recon_params_corner.txt]]
    list [lindex [recon_error {recon::record $nominal "0.5797 001 1"}] 0] \
        [lindex [recon_error {recon::record $corner "0.5793 001 1"}] 0]
} -result {{RECON WINDOW} {RECON WINDOW}}

# vref sets only the windows, and vos, td and thold only when each capacitor joins,
# which the charge law does not depend on, so they are left out
test recon-corner-terms {a change of 1e-4 in any term of the law moves some corner record} -body {
    set corner [recon::load [file join $cases recon_params_corner.txt]]
    set rows [recon_cases recon_corner.txt]
    set unmoved {}
    foreach name {vrefc t1 t2 t3 t4 vtop c0 c1 c2 c3 c4 cc0 cpd coi vout0 vpd0 ron1
            q1 q2 q3 q4 tau0 tau1 tau2 tau3 tau4 tint} {
        set changed [dict replace $corner $name [expr {[dict get $corner $name] * 1.0001}]]
        if {[recon_misses $changed $rows] eq {}} {
            lappend unmoved $name
        }
    }
    return $unmoved
} -result {}

test recon-corner-load {the corner file sets every name} -body {
    set corner [recon::load [file join $cases recon_params_corner.txt]]
    set same {}
    dict for {name value} [recon::nominal] {
        if {[dict get $corner $name] == $value} {
            lappend same $name
        }
    }
    list $same [dict get $corner ron1] [dict get $corner q2] [dict size $corner]
} -result {{vref tint thold} 200.0 -3e-15 38}

# parameter files

test recon-load-nominal {a file overrides only the names it gives} -setup {
    set path [makeFile "# lag only\n\ntau0 23e-9\n" recon_params_tau0.txt]
} -body {
    set params [recon::load $path]
    list [dict get $params tau0] [dict get $params c0] [dict size $params]
} -cleanup {
    removeFile recon_params_tau0.txt
} -result {2.3e-8 0.2e-12 38}

test recon-load-unknown {an unknown name} -setup {
    set path [makeFile "c0 0.2e-12\ngain 3\n" recon_params_unknown.txt]
} -body {
    recon_error {recon::load $path}
} -cleanup {
    removeFile recon_params_unknown.txt
} -match glob -result {{RECON PARAM} {*recon_params_unknown.txt line 2: unknown parameter "gain"}}

test recon-load-number {a non-numeric value} -setup {
    set path [makeFile "c0 0.2p\n" recon_params_number.txt]
} -body {
    recon_error {recon::load $path}
} -cleanup {
    removeFile recon_params_number.txt
} -match glob -result {{RECON NUMBER} {*line 1: non-numeric value of c0 "0.2p"}}

test recon-load-fields {a line of one field and a line of three} -setup {
    set one [makeFile "c0\n" recon_params_one.txt]
    set three [makeFile "c0 0.2e-12 0.3e-12\n" recon_params_three.txt]
} -body {
    list [lindex [recon_error {recon::load $one}] 0] [lindex [recon_error {recon::load $three}] 0]
} -cleanup {
    removeFile recon_params_one.txt
    removeFile recon_params_three.txt
} -result {{RECON FIELDS} {RECON FIELDS}}

test recon-load-twice {a name given twice} -setup {
    set path [makeFile "c0 0.2e-12\nc0 0.3e-12\n" recon_params_twice.txt]
} -body {
    lindex [recon_error {recon::load $path}] 0
} -cleanup {
    removeFile recon_params_twice.txt
} -result {RECON PARAM}

test recon-load-missing {a missing parameter file} -body {
    recon_error {recon::load [file join [temporaryDirectory] no_such_params.txt]}
} -match glob -result {{RECON FILE} {no parameter file *no_such_params.txt}}

# record files

test recon-file-line {the first bad record fails with its line number} -body {
    recon_error {recon::file $nominal [file join $cases recon_garbled.txt]}
} -match glob -result {{RECON NUMBER} {*recon_garbled.txt line 5: non-numeric output "0.9O"}}

test recon-file-missing {a missing record file} -body {
    recon_error {recon::file $nominal [file join [temporaryDirectory] no_such_records.txt]}
} -match glob -result {{RECON FILE} {no record file *no_such_records.txt}}

test recon-file-empty {a file of comments holds no records} -setup {
    set path [makeFile "# nothing read\n\n" recon_records_empty.txt]
} -body {
    lindex [recon_error {recon::file $nominal $path}] 0
} -cleanup {
    removeFile recon_records_empty.txt
} -result {RECON FILE}

test recon-params-missing {a parameter set without a name} -body {
    recon_error {recon::record [dict remove $nominal tau2] "0.90 011 1"}
} -result {{RECON PARAM} {no parameter tau2}}

cleanupTests
