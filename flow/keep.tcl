# The kit cells that rtl/seg_counter.sv instantiates are kept as drawn there: dont-touch from the
# floorplan on (PRE_FLOORPLAN_TCL), so that no repair resizes, swaps or removes them. The D path
# (and2b, and2, xor2) keeps hold off every D that does not step; the delay cells set the
# break-before-make gap; the drivers leave the true and the complement from one node.
# global_connect skips dont-touch instances, so the power grid step releases them first
# (PRE_PDN_TCL, flow/unkeep.tcl) and this file sets them again after it (POST_PDN_TCL).
if { ![info exists keep_value] } { set keep_value 1 }
set kept {
    sky130_fd_sc_hd__and2b_1 1
    sky130_fd_sc_hd__and2_1 3
    sky130_fd_sc_hd__xor2_1 3
    sky130_fd_sc_hd__dlygate4sd3_1 16
    sky130_fd_sc_hd__buf_4 8
    sky130_fd_sc_hd__inv_4 6
    sky130_fd_sc_hd__inv_12 2
    sky130_fd_sc_hd__buf_2 4
    sky130_fd_sc_hd__inv_2 4
}
# the instance names that the RTL gives them, as synthesis writes them
set patterns {
    enable_gate
    *step_gate *toggle_gate
    *pre_hold_a *pre_hold_b *act_hold_a *act_hold_b
    *pre_drive *pre_b_drive *act_drive *act_b_drive *sel_drive *sel_b_drive
}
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
