* munrangectia channel: analog blocks and segment counter

* analog blocks; the core's ota drives `drive`, which the channel joins to out
* and the loop benches break apart from it
.subckt channel_analog vdd vss vref vrefc vtop pd inn drive out cmpo rst1 rst2 rst3
+ pre1 pre2 pre3 pre4 pre_b1 pre_b2 pre_b3 pre_b4
+ act1 act2 act3 act4 act_b1 act_b2 act_b3 act_b4
+ sel1 sel2 sel3 sel4 sel_b1 sel_b2 sel_b3 sel_b4

* integrator core: ota, reset network and comparator, drawn as one cell
xcore  vdd vss vref pd inn cr rst1 rst2 rst3 drive out ref cmpo core

* bank and references
xbank  vdd vss pd cr out vrefc t1 t2 t3 t4
+      pre1 pre2 pre3 pre4 pre_b1 pre_b2 pre_b3 pre_b4
+      act1 act2 act3 act4 act_b1 act_b2 act_b3 act_b4 bank
xlad   vdd vss vrefc vtop t1 t2 t3 t4 ref sel1 sel2 sel3 sel4 sel_b1 sel_b2 sel_b3 sel_b4 ladder

* estimated loads of the wires between the core, the bank, the ladder and the counter
cw_pd   pd   vss 10f
cw_out  out  vss 40f
cw_cr   cr   vss 10f
cw_ref  ref  vss 20f
cw_cmpo cmpo vss 5f
.ends

.subckt channel vdd vss vref vrefc vtop pd out rst1 rst2 rst3 line hold range seg0 seg1 seg2
xana   vdd vss vref vrefc vtop pd inn out out cmpo rst1 rst2 rst3
+      pre1 pre2 pre3 pre4 pre_b1 pre_b2 pre_b3 pre_b4
+      act1 act2 act3 act4 act_b1 act_b2 act_b3 act_b4
+      sel1 sel2 sel3 sel4 sel_b1 sel_b2 sel_b3 sel_b4 channel_analog
xcount act1 act2 act3 act4 act_b1 act_b2 act_b3 act_b4 cmpo hold line
+      pre1 pre2 pre3 pre4 pre_b1 pre_b2 pre_b3 pre_b4 range seg0 seg1 seg2
+      sel1 sel2 sel3 sel4 sel_b1 sel_b2 sel_b3 sel_b4 vdd vss seg_counter
.ends
