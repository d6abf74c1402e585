# Timing of the segment counter (rtl/seg_counter.sv) in the channel.
# Read by the OpenROAD flow (flow/config.mk) and by flow/measure.tcl; units ns and pF.
current_design seg_counter

# cmp is the clock. Its rising edges are the channel's switches, and the shortest interval between
# two of them sets the period. Case: 6 uA, the largest current any channel bench drives. In
# segment 0 (C_tot,0 = 0.2 pF) the output climbs 30 mV/ns, so the comparator's 4 ns (its delay
# row) takes it 120 mV past t1 before switch 1; with C1 joined (C_tot,1 = 0.6 pF) that leaves it
# 40 mV past t1 (d/3, Charge law), and the remaining 160 mV to t2 at 10 mV/ns take 16 ns. Later
# segments are three times slower each. The first edge of a line at 2.5 uA also comes 16 ns after
# integration starts (0.2 V at 12.5 mV/ns, design review D1), as a cmp edge after line falls.
set period 16.0
create_clock -name cmp -period $period [get_ports cmp]
# the comparator's output inverter (0.5/1 um at L = 0.15) is about the kit's inv_1
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]

# the line's controls come from the bench sources: 200 Ohm and 0.5 ns edges (Line timing)
set_input_transition 0.5 [get_ports {line hold range}]

# line is the asynchronous clear (RESET_B = NOT line), timed for recovery and removal against cmp.
# It falls at 0.850 us, more than 50 ns before the first cmp edge of the line (0.906 us at the
# earliest, 6 uA), and the last cmp edge before it falls came in the previous line or during
# the reset, more than 800 ns earlier. Placed mid-period it keeps 8 ns to either edge, stricter
# than both.
set_input_delay -clock cmp -max [expr {$period / 2}] [get_ports line]
set_input_delay -clock cmp -min [expr {$period / 2}] [get_ports line]

# hold and range enter the D path only, asynchronous to cmp. The D path is built so that a cmp
# edge that meets a hold or range edge stores the old or the new count (design review R1, R3; the
# counter's transistor run sweeps a cmp edge across hold), so no setup or hold check against cmp
# applies to them; they keep a bound instead. hold rises at 2.740 us and the last switch needs
# 150 ns (the recovery row) before the read at 2.900 us: hold must stop the count within the
# 10 ns left. range moves only while line holds the count clear, and keeps the same bound.
# their edges count from the port (no outside delay), so the bound below is from the pin itself
set_input_delay -clock cmp 0 [get_ports {hold range}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {hold range}]
# asynchronous to cmp (above): its hold check against cmp has no meaning, the bound stays
set_false_path -hold -from [get_ports {hold range}]

# outputs: pre/act (and complements) drive the bank's switches, sel (and complements) the
# ladder's tap mux, seg the read. Loads: gate area of the switches they drive times 8.3 fF/um^2
# (Cox at 4.2 nm), plus 10 fF of wire each.
set_load 0.012 [get_ports {pre[1] act[1]}]
set_load 0.026 [get_ports {pre_b[1] act_b[1]}]
set_load 0.015 [get_ports {pre[2] act[2]}]
set_load 0.057 [get_ports {pre_b[2] act_b[2]}]
set_load 0.026 [get_ports {pre[3] act[3]}]
set_load 0.152 [get_ports {pre_b[3] act_b[3]}]
set_load 0.058 [get_ports {pre[4] act[4]}]
set_load 0.435 [get_ports {pre_b[4] act_b[4]}]
set_load 0.015 [get_ports {sel[*]}]
set_load 0.033 [get_ports {sel_b[*]}]
# seg: one kit flip-flop input (the plan's load on seg) and its wire
set_load 0.012 [get_ports {seg[*]}]

# A switch must have moved before the next crossing, 16 ns after this edge: the comparator needs
# its 4 ns on the new tap and the switch its R_on * C of 5 ns (the bank row), so the counter has
# 7 ns from the cmp edge to every bank and mux control.
set switches [get_ports {pre[*] pre_b[*] act[*] act_b[*] sel[*] sel_b[*]}]
set_output_delay -clock cmp -max 9.0 $switches
# the switches sample nothing: no hold requirement outside the counter
set_output_delay -clock cmp -min 0.0 $switches
# seg is read at 2.900 us, 160 ns after hold; settling within one period is stricter than that
set_output_delay -clock cmp -max 0.0 [get_ports {seg[*]}]
set_output_delay -clock cmp -min 0.0 [get_ports {seg[*]}]

# line's clear reaches the outputs through RESET_B to Q, an arc that the timer leaves out by
# default: that path is not launched by cmp, and it has the reset's 850 ns to bring the bank
# back to precharge (~90 ns at ss_cold) and the mux to t1.

# The break-before-make pairs are combinational loops (a NOR, two delay cells, the other NOR, two
# delay cells). The flow's timer cuts each at one arc; flow/measure.tcl opens each loop once on
# either side instead, so that both the rise of pre and the rise of act are timed.
