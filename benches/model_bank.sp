model_bank: capacitance from pd to out (Cint on cr joined to out) in each segment, and pd to ground, at 1 MHz
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vpc pc 0 0.4
vt1 tp1 0 0.6
vt2 tp2 0 0.8
vt3 tp3 0 1.0
vt4 tp4 0 1.2

* segment n: C_1..C_n active, the rest precharging; pd held, out (with cr) driven a little above
* the segment's lower tap
vpd0 pd0 0 dc 0.4
vo0 o0 0 dc 0.5 ac 1
x0 vdd 0 pd0 o0 o0 pc tp1 tp2 tp3 tp4 hi hi hi hi 0 0 0 0 0 0 0 0 hi hi hi hi bank
vpd1 pd1 0 dc 0.4
vo1 o1 0 dc 0.7 ac 1
x1 vdd 0 pd1 o1 o1 pc tp1 tp2 tp3 tp4 0 hi hi hi hi 0 0 0 hi 0 0 0 0 hi hi hi bank
vpd2 pd2 0 dc 0.4
vo2 o2 0 dc 0.9 ac 1
x2 vdd 0 pd2 o2 o2 pc tp1 tp2 tp3 tp4 0 0 hi hi hi hi 0 0 hi hi 0 0 0 0 hi hi bank
vpd3 pd3 0 dc 0.4
vo3 o3 0 dc 1.1 ac 1
x3 vdd 0 pd3 o3 o3 pc tp1 tp2 tp3 tp4 0 0 0 hi hi hi hi 0 hi hi hi 0 0 0 0 hi bank
vpd4 pd4 0 dc 0.4
vo4 o4 0 dc 1.3 ac 1
x4 vdd 0 pd4 o4 o4 pc tp1 tp2 tp3 tp4 0 0 0 0 hi hi hi hi hi hi hi hi 0 0 0 0 bank

* pd driven, everything else held: what the bank puts on pd in segment 0
vpd5 pd5 0 dc 0.4 ac 1
vo5 o5 0 dc 0.5
x5 vdd 0 pd5 o5 o5 pc tp1 tp2 tp3 tp4 hi hi hi hi 0 0 0 0 0 0 0 0 hi hi hi hi bank

.control
set numdgt=10
ac lin 1 1meg 1meg
let w = 2 * pi * 1meg
let cs0 = abs(imag(i(vpd0))) / w
let cs1 = abs(imag(i(vpd1))) / w
let cs2 = abs(imag(i(vpd2))) / w
let cs3 = abs(imag(i(vpd3))) / w
let cs4 = abs(imag(i(vpd4))) / w
let cpdall = abs(imag(i(vpd5))) / w
let cseg0_ff = cs0 * 1e15
let cseg1_ff = cs1 * 1e15
let cseg2_ff = cs2 * 1e15
let cseg3_ff = cs3 * 1e15
let cseg4_ff = cs4 * 1e15
let cpd_all_ff = cpdall * 1e15
echo "cseg0_ff = $&cseg0_ff"
echo "cseg1_ff = $&cseg1_ff"
echo "cseg2_ff = $&cseg2_ff"
echo "cseg3_ff = $&cseg3_ff"
echo "cseg4_ff = $&cseg4_ff"
echo "cpd_all_ff = $&cpd_all_ff"
rusage time
.endc
.end
