# openroad -exit -no_init flow/measure.tcl: the routed counter at one corner.
# Environment: RESULTS (the flow's results folder), LIB (that corner's Liberty, the only one
# loaded), SDC (flow/constraint.sdc), RISE (pre or act: which half of the break-before-make
# loops is timed), CHECKS (1: also the routing, antenna and kept-cell checks).
# Prints lines "measure NAME VALUE"; flow/run.sh reads them.
foreach var {RESULTS LIB SDC RISE CHECKS} {
    if { ![info exists ::env($var)] } { error "measure.tcl: $var is not set" }
}
read_liberty $::env(LIB)
read_db $::env(RESULTS)/6_final.odb
set block [ord::get_db_block]

# The kept kit cells (flow/kept.tcl): every one in the final design, with its supplies joined
source [file join [file dirname [info script]] kept.tcl]
if { $::env(CHECKS) } {
    set count [dict create]
    set unpowered 0
    foreach inst [$block getInsts] {
        set name [$inst getName]
        foreach pattern $patterns {
            if { [string match $pattern $name] } {
                dict incr count [[$inst getMaster] getName]
                foreach pin {VPWR VGND VPB VNB} {
                    set iterm [$inst findITerm $pin]
                    if { $iterm eq "NULL" || [$iterm getNet] eq "NULL" } { incr unpowered }
                }
                break
            }
        }
    }
    set missing 0
    foreach {master n} $kept {
        set have [expr {[dict exists $count $master] ? [dict get $count $master] : 0}]
        if { $have != $n } {
            puts "kept cell $master: $have in the final design, $n in the RTL"
            incr missing [expr {abs($n - $have)}]
        }
    }
    puts "measure kept_missing $missing"
    puts "measure kept_unpowered $unpowered"
    puts "measure unrouted [expr {[design_is_routed] ? 0 : 1}]"
    puts "measure antenna [check_antennas]"
}

# Each break-before-make pair is a loop: act_node, two delay cells, pre_node's NOR, two delay
# cells, back to act_node's NOR. A real path uses one half: pre rises through the act delay
# cells once act has fallen, act rises through the pre delay cells once pre has fallen. The
# timer would cut every loop at one arc and lose the other half, so this run opens the loop at
# the return of the half that does not rise: the sinks of that half's last delay cell leave it.
set back [expr { $::env(RISE) eq "pre" ? "pre_hold_b" : "act_hold_b" }]
set opened 0
foreach inst [$block getInsts] {
    if { [string match "*.$back" [$inst getName]] } {
        foreach iterm [[[$inst findITerm X] getNet] getITerms] {
            if { [$iterm isInputSignal] } { $iterm disconnect; incr opened }
        }
    }
}
if { $opened != 4 } { error "measure.tcl: $opened loop returns opened, 4 expected" }
# read_spef then warns (STA-1651) that each opened pin is no longer on its net: expected, 8 lines

read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
# 5 % derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# no loop is left for the timer to cut, and every endpoint is constrained (flow/run.sh fails
# on any warning of these)
check_setup -verbose -unconstrained_endpoints -loops
puts "measure setup_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "measure hold_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
# the line's clear, timed for recovery and removal at each flip-flop
foreach role {max min} {
    set ends [find_timing_paths -path_delay $role -to [get_pins -hierarchical */RESET_B] -group_path_count 3]
    puts "measure clear_checks_$role [llength $ends]"
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
