# PRE_PDN_TCL: release the kept kit cells for the power grid's global_connect (flow/keep.tcl)
set keep_value 0
source [file join [file dirname [info script]] keep.tcl]
