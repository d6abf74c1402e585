# The kit cells that rtl/seg_counter.sv instantiates are kept as drawn there: dont-touch from the
# floorplan on (PRE_FLOORPLAN_TCL), so that no repair resizes, swaps or removes them. The D path
# (and2b, and2, xor2) keeps hold off every D that does not step; the delay cells set the
# break-before-make gap; the drivers leave the true and the complement from one node.
# global_connect skips dont-touch instances, so the power grid step releases them first
# (PRE_PDN_TCL, flow/unkeep.tcl) and this file sets them again after it (POST_PDN_TCL).
if { ![info exists keep_value] } { set keep_value 1 }
source [file join [file dirname [info script]] kept.tcl]
set found {}
foreach inst [[ord::get_db_block] getInsts] {
    foreach pattern $patterns {
        if { [string match $pattern [$inst getName]] } {
            lappend found $inst
            break
        }
    }
}
foreach {master count} $kept {
    set n 0
    foreach inst $found {
        if { [[$inst getMaster] getName] eq $master } { incr n }
    }
    if { $n != $count } {
        error "keep.tcl: $n instances of $master named by the RTL, $count expected"
    }
}
foreach inst $found { $inst setDoNotTouch $keep_value }
puts "keep.tcl: [llength $found] instantiated kit cells, dont-touch $keep_value"
unset keep_value
