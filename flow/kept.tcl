# The kit cells that rtl/seg_counter.sv instantiates, by master and count, and the instance names
# that synthesis gives them: flow/keep.tcl marks them dont-touch, flow/measure.tcl checks that every
# one is in the final design with its supplies joined.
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
set patterns {
    enable_gate
    *step_gate *toggle_gate
    *pre_hold_a *pre_hold_b *act_hold_a *act_hold_b
    *pre_drive *pre_b_drive *act_drive *act_b_drive *sel_drive *sel_b_drive
}
