coi: out-to-inn capacitance of the core while integrating

vdd vdd 0 {vdd}
vr vr0 0 0.4
rr vr0 vref 20
vlo lo 0 0

* integrating: rst1, rst2 and rst3 low, cr on out; inn held by a source at the ota's input level
x1 vdd 0 vref pd inn cr lo lo lo out out ref cmpo core
vinn inn 0 dc 0.4
vout out 0 dc 0.9 ac 1
cpd pd 0 0.5p
rpd pd vref 1g
vt t 0 0.6
rt t ref 6k
cc cmpo 0 5f

.control
ac lin 1 1meg 1meg
let coi_ff = abs(imag(i(vinn))) / (2 * pi * 1e6) * 1e15
echo "coi_ff = $&coi_ff"
rusage time
.endc
.end
