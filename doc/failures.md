# Design failures

Each entry is a failure met while designing the channel, with its cause and its fix.

## Break-before-make gap of the counter at ff_hot

One sky130_fd_sc_hd__dlygate4sd3_1 in each arm of the cross-coupled NOR pair left 0.45 ns between the fall of pre1 and the rise of act1 at ff_hot (1.04 ns at tt), under the 0.5 ns that the bank needs. The cell is the slowest delay cell of the library, so each arm now holds two in series, which gives 0.75 ns at ff_hot. Found with a transistor-level run of the counter's netlist at tt and ff_hot.
