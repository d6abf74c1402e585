# photocurrent from (V_out, seg, range) by the charge law of the channel

package require Tcl 8.6
package provide recon 1.0

namespace eval recon {
    variable names {
        vref vrefc t1 t2 t3 t4 vtop c0 c1 c2 c3 c4 cc0 cpd coi vout0 vpd0 ron1
        q1 q2 q3 q4 tau0 tau1 tau2 tau3 tau4 vos1 vos2 vos3 vos4 td1 td2 td3 td4
        vmax tint thold
    }

    # counter code to segment
    variable segments {000 0 001 1 011 2 010 3 110 4}
    variable unused {100 101 111}

    # a switch with -20 mV of comparator offset lands under its own tap; a crossing
    # held off runs past the next tap by the slope over 160 ns plus +20 mV of offset
    variable under 0.020
    variable over 0.046

    # a linear output this far under vref means the OTA railed and its input floats
    variable rail 0.200

    # records are written in decimals, so a value on a bound reads inside it
    variable slack 1e-9
}

proc recon::nominal {} {
    dict create \
        vref 0.4 vrefc 0.4 t1 0.6 t2 0.8 t3 1.0 t4 1.2 vtop 1.4 \
        c0 0.2e-12 c1 0.4e-12 c2 1.2e-12 c3 3.6e-12 c4 10.8e-12 \
        cc0 0.6e-12 cpd 0.5e-12 coi 0.0 \
        vout0 0.4 vpd0 0.4 ron1 0.0 \
        q1 0.0 q2 0.0 q3 0.0 q4 0.0 \
        tau0 0.0 tau1 0.0 tau2 0.0 tau3 0.0 tau4 0.0 \
        vos1 0.0 vos2 0.0 vos3 0.0 vos4 0.0 \
        td1 0.0 td2 0.0 td3 0.0 td4 0.0 \
        vmax 1.45 tint 2e-6 thold 1.84e-6
}

# decimal numbers only: Tcl's own parser would take 010 as octal and accept nan
proc recon::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        throw {RECON NUMBER} "non-numeric $what \"$text\""
    }
    scan $text %g value
    return $value
}

proc recon::fields {line} {
    regexp -all -inline {\S+} $line
}

proc recon::lines {path what} {
    if {![::file isfile $path] || ![::file readable $path]} {
        throw {RECON FILE} "no $what file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    split $text "\n"
}

proc recon::value {params name} {
    if {![dict exists $params $name]} {
        throw {RECON PARAM} "no parameter $name"
    }
    dict get $params $name
}

proc recon::load {path} {
    variable names
    set params [nominal]
    set given {}
    set number 0
    foreach line [lines $path parameter] {
        incr number
        set fields [fields $line]
        if {$fields eq {} || [string index [lindex $fields 0] 0] eq "#"} continue
        try {
            if {[llength $fields] != 2} {
                throw {RECON FIELDS} "[llength $fields] fields, not 2 (name value)"
            }
            lassign $fields name text
            if {$name ni $names} {
                throw {RECON PARAM} "unknown parameter \"$name\""
            }
            if {$name in $given} {
                throw {RECON PARAM} "parameter $name given twice"
            }
            dict set params $name [number $text "value of $name"]
            lappend given $name
        } trap RECON {message options} {
            throw [dict get $options -errorcode] "$path line $number: $message"
        }
    }
    return $params
}

# D_n, the charge per volt of output with C_1..C_n in feedback: the loop holds inn, so pd moves
# by -coi/cc0 of the output's swing
proc recon::gain {params segment} {
    foreach name {c0 cc0 cpd coi} {
        set $name [value $params $name]
    }
    if {$cc0 <= 0} {
        throw {RECON PARAM} "cc0 $cc0 F is not positive"
    }
    set bank 0.0
    for {set k 1} {$k <= $segment} {incr k} {
        set bank [expr {$bank + [value $params c$k]}]
    }
    set a [expr {double($coi) / $cc0}]
    expr {($c0 + $bank) * (1 + $a) + $a * ($cc0 + $cpd)}
}

# the charge law solved for the current, with C_1..C_n in feedback:
# I = [D_n x - sum c_k (t_k - vout0 + vpd0 - vrefc) - q_k] / (tint - tau_n - ron1 sum c_k)
proc recon::law {params segment vout} {
    foreach name {vout0 vpd0 vrefc ron1 tint} {
        set $name [value $params $name]
    }
    set gain [gain $params $segment]

    set bank 0.0
    set precharge 0.0
    for {set k 1} {$k <= $segment} {incr k} {
        set ck [value $params c$k]
        set tap [value $params t$k]
        set bank [expr {$bank + $ck}]
        set precharge [expr {$precharge + $ck * ($tap - $vout0 + $vpd0 - $vrefc) - [value $params q$k]}]
    }

    set time [expr {$tint - [value $params tau$segment] - $ron1 * $bank}]
    if {$gain <= 0 || $time <= 0} {
        throw {RECON PARAM} "segment $segment has no law: D_n $gain F, effective time $time s"
    }
    expr {($gain * ($vout - $vout0) - $precharge) / $time}
}

proc recon::current {params vout code range} {
    variable segments
    variable unused
    variable under
    variable over
    variable rail
    variable slack

    set vout [number $vout output]
    if {$code in $unused} {
        throw {RECON CODE} "unused code $code"
    }
    if {![dict exists $segments $code]} {
        throw {RECON CODE} "segment code \"$code\" is not one of 000 001 011 010 110"
    }
    if {$range ni {0 1}} {
        throw {RECON RANGE} "range \"$range\" is neither 0 (linear) nor 1 (extended)"
    }
    if {$range eq "0" && $code ne "000"} {
        throw {RECON RANGE} "linear range with code $code"
    }
    set segment [dict get $segments $code]

    # saturation: the OTA clips at vmax, if that comes before vtop
    set vref [value $params vref]
    set top [expr {min([value $params vtop], [value $params vmax])}]
    set saturated 0
    if {$range eq "0"} {
        set low [expr {$vref - $under}]
        if {$vout >= $top - $slack || $vout < $vref - $rail} {
            set saturated 1
        } elseif {$vout < $low - $slack} {
            throw {RECON WINDOW} [format \
                "linear output %.4f V between the rail (under %.4f V) and the window (from %.4f V)" \
                $vout [expr {$vref - $rail}] $low]
        }
    } else {
        set taps [list $vref]
        foreach name {t1 t2 t3 t4} {
            lappend taps [value $params $name]
        }
        set low [expr {[lindex $taps $segment] - $under}]
        set high [expr {$segment < 4 ? [lindex $taps $segment+1] + $over : $top}]
        if {$segment == 4 && $vout >= $top - $slack} {
            set saturated 1
        } elseif {$vout < $low - $slack || $vout > $high + $slack} {
            throw {RECON WINDOW} [format "output %.4f V outside segment %d's window %.4f..%.4f V" \
                $vout $segment $low $high]
        }
    }

    # a saturated channel reads at least the current at the top of its range
    if {$saturated} {
        set vout $top
    }
    dict create current [law $params $segment $vout] saturated $saturated segment $segment
}

proc recon::record {params line} {
    set fields [fields $line]
    if {[llength $fields] != 3} {
        throw {RECON FIELDS} "record \"[string trim $line]\" has [llength $fields] fields, not 3 (vout seg range)"
    }
    current $params {*}$fields
}

proc recon::file {params path} {
    set results {}
    set number 0
    foreach line [lines $path record] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        try {
            lappend results [record $params $text]
        } trap RECON {message options} {
            throw [dict get $options -errorcode] "$path line $number: $message"
        }
    }
    if {$results eq {}} {
        throw {RECON FILE} "no records in $path"
    }
    return $results
}
