model_ladder: taps, top and precharge copy as simulated, references through 20 Ohm
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/supplies.spice

* count 0: t1 selected, as through the reset; the comparator input on ref
xlad vdd 0 vrefc vtop t1 t2 t3 t4 ref hi lo lo lo lo hi hi hi ladder
cref ref 0 20f

.control
set numdgt=10
op
let t1_v = v(t1)
let t2_v = v(t2)
let t3_v = v(t3)
let t4_v = v(t4)
let vtop_v = v(vtop)
let vrefc_v = v(vrefc)
echo "t1_v = $&t1_v"
echo "t2_v = $&t2_v"
echo "t3_v = $&t3_v"
echo "t4_v = $&t4_v"
echo "vtop_v = $&vtop_v"
echo "vrefc_v = $&vrefc_v"
rusage time
.endc
.end
