cmp_offset: comparator trip point against each tap, dc, on the core

vdd vdd 0 {vdd}
vr vr0 0 0.4
rr vr0 vref 20

* as in the cmp bench: inp is the core's out, inn its ref; the ota's output stays apart
vh hi 0 {vdd}
x1 vdd 0 vref pd ainn cr hi 0 hi drive inp inn outp core
cpd pd 0 0.5p
cint pd cr 0.2p
cdr drive 0 1p
rinn ainn vref 1g

vinp inp0 0 dc 0.6
rinp inp0 inp 100
vinn inn0 0 dc 0.6
rinn0 inn0 inn 9k

* load: one kit flip-flop's clock input
vddl vddl 0 {vdd}
xff outp 0 vddl 0 0 vddl vddl q sky130_fd_sc_hd__dfrtp_1

.control
let half = @vh[dc] / 2
compose taps values 0 0.6 0.8 1.0 1.2
foreach k 1 2 3 4
  let tap = taps[$k]
  alter vinn dc = $&tap
  let lo = tap - 0.04
  let hi = tap + 0.04
  dc vinp $&lo $&hi 0.2m
  meas dc trip when v(outp)=half rise=1
  let offset_mv = (trip - tap) * 1000
  echo "offset_t{$k}_mv = $&offset_mv"
  destroy all
end
rusage time
.endc
.end
