model_ac: rst1 on-resistance, and the core's couplings out-to-inn, pd-to-inn and pd-to-out at 1 MHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/supplies.spice

vlo0 lo0 0 0
vhi0 hi0 0 {vdd}

* reset state (rst1, rst2, rst3 on): the ota follows vref, rst1 clamps pd; a photocurrent moves pd
* by I * R_on
ipda pda 0 dc 0
xa vdd 0 vref pda inna cra hi0 hi0 hi0 outa outa refa cmpoa core
cpda pda 0 0.5p
cla outa 0 1p
vta ta 0 0.6
rta ta refa 6k

* integrating (rst1, rst2, rst3 off, cr on out): inn and pd held by sources at their levels, out driven
vinnb innb 0 dc 0.4
vpdb pdb 0 dc 0.4 ac 0
vob ob 0 dc 0.9 ac 1
xb vdd 0 vref pdb innb crb lo0 lo0 lo0 ob ob refb cmpob core
vtb tb 0 0.6
rtb tb refb 6k
ccb cmpob 0 5f

.control
set numdgt=10
* the two operating points are the plots op1 and op2
op
alter ipda dc = 2.5u
op
let ron1_ohm = (op1.v(pda) - op2.v(pda)) / 2.5u
echo "ron1_ohm = $&ron1_ohm"
alter ipda dc = 0


ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let coi = abs(imag(i(vinnb))) / w
let cpo = abs(imag(i(vpdb))) / w
let coi_ff = coi * 1e15
let cpo_ff = cpo * 1e15
echo "coi_ff = $&coi_ff"
echo "cpo_ff = $&cpo_ff"
alter @vob[acmag] = 0
alter @vpdb[acmag] = 1
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let cc0 = abs(imag(i(vinnb))) / w
let cpdt = abs(imag(i(vpdb))) / w
let cc0_ff = cc0 * 1e15
let cpd_core_ff = cpdt * 1e15
echo "cc0_ff = $&cc0_ff"
echo "cpd_core_ff = $&cpd_core_ff"
rusage time
.endc
.end
