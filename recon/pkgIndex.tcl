package ifneeded recon 1.0 [list source [file join $dir recon.tcl]]
