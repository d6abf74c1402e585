# settling of the output after each capacitor switch, from a recovery trace
# (columns: time, out, seg0, seg1, seg2)

namespace eval settle {
    variable tolerance 2e-3
    variable fit_start 250e-9
    variable fit_guard 10e-9
    variable fit_span 1e-6
    variable code_hold 2e-9
}

proc settle::read_trace {path} {
    if {![file readable $path]} {
        error "no trace at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle

    set rows {}
    set header 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} continue
        if {!$header} {
            set header 1
            if {[llength $line] != 5 || [lindex $line 0] ne "time"} {
                error "unexpected header: $line"
            }
            continue
        }
        if {[llength $line] != 5} {
            error "garbled row: $line"
        }
        foreach value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "garbled row: $line"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "trace $path holds no data"
    }
    return $rows
}

# the count moves one bit a step: 000 001 011 010 110; other codes read -1
proc settle::code {row half} {
    lassign $row time out b0 b1 b2
    set bits [expr {($b0 > $half) + 2 * ($b1 > $half) + 4 * ($b2 > $half)}]
    return [lindex {0 1 3 2 -1 -1 4 -1} $bits]
}

# times at which the count steps up; a code counts only once it has held for code_hold,
# so that a glitch on one bit is not taken for a switch
proc settle::switches {rows half} {
    variable code_hold
    set times {}
    set accepted [code [lindex $rows 0] $half]
    set candidate $accepted
    set since [lindex $rows 0 0]
    foreach row $rows {
        set time [lindex $row 0]
        set now [code $row $half]
        if {$now != $candidate} {
            set candidate $now
            set since $time
        }
        if {$candidate != $accepted && $time - $since >= $code_hold} {
            if {$candidate < 0} {
                error "unused segment code at $since"
            }
            if {$candidate != $accepted + 1} {
                error "segment code steps from $accepted to $candidate at $since"
            }
            lappend times $since
            set accepted $candidate
        }
    }
    return $times
}

# least-squares line through out over a window
proc settle::fit {rows from to} {
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach row $rows {
        lassign $row time out
        if {$time < $from || $time > $to} continue
        incr n
        set sx [expr {$sx + $time}]
        set sy [expr {$sy + $out}]
        set sxx [expr {$sxx + $time * $time}]
        set sxy [expr {$sxy + $time * $out}]
    }
    if {$n < 3} {
        error "too few points to fit between $from and $to"
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    set slope [expr {($n * $sxy - $sx * $sy) / $den}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    return [list $slope $offset]
}

# time from the switch until out stays within the tolerance of the fitted trajectory
proc settle::recovery {rows switch until} {
    variable tolerance
    variable fit_start
    variable fit_guard
    variable fit_span
    set from [expr {$switch + $fit_start}]
    set to [expr {min($until - $fit_guard, $switch + $fit_span)}]
    if {$to <= $from} {
        error "segment after the switch at $switch is too short to fit"
    }
    lassign [fit $rows $from $to] slope offset
    set last $switch
    foreach row $rows {
        lassign $row time out
        if {$time < $switch || $time > $from} continue
        if {abs($out - ($slope * $time + $offset)) > $tolerance} {
            set last $time
        }
    }
    return [expr {$last - $switch}]
}

# worst recovery over the four switches, in seconds
proc settle::worst {rows half} {
    set times [switches $rows $half]
    if {[llength $times] != 4} {
        error "[llength $times] capacitor switches in the trace, not 4"
    }
    set end [lindex $rows end 0]
    set worst 0.0
    foreach switch $times until [concat [lrange $times 1 end] [list $end]] {
        set worst [expr {max($worst, [recovery $rows $switch $until])}]
    }
    return $worst
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "settle.tcl: SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 1
    }
    if {[catch {
        set rows [settle::read_trace [file join $env(SIGNOFF_DIR) recovery.dat]]
        set worst [settle::worst $rows [expr {$env(SIGNOFF_VDD) / 2.0}]]
    } message]} {
        puts stderr "settle.tcl: $message"
        exit 1
    }
    puts "settle_ns = [format %.2f [expr {$worst * 1e9}]]"
}
