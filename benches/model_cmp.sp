model_cmp: comparator trip against each tap on 0.05 mV/ns ramps, on the core
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vr vr0 0 0.4
rr vr0 vref 20

* inp is the core's out, inn its ref; the ota's output (drive) stays apart, held as a follower of vref
vh hi 0 {vdd}
x1 vdd 0 vref pd ainn cr hi 0 hi drive inp inn outp core
cpd pd 0 0.5p
cint pd cr 0.2p
cdr drive 0 1p
rfb drive ainn 1k

* 0.05 mV/ns from tap - 10 mV to tap + 10 mV for each tap; ref through the ladder's thevenin
vinp inp0 0 pwl(0 0.59 400n 0.61 401n 0.79 800n 0.81 801n 0.99 1200n 1.01 1201n 1.19 1600n 1.21)
rinp inp0 inp 100
vinn inn0 0 pwl(0 0.6 400.5n 0.6 401n 0.8 800.5n 0.8 801n 1.0 1200.5n 1.0 1201n 1.2)
rinn0 inn0 inn 9k
* one flip-flop clock input and wire on outp, as in the channel
xff outp 0 vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
cw outp 0 5f

.control
set numdgt=10
save v(inp) v(inn) v(outp)
let half = @vh[dc] / 2
tran 1n 1600n
rusage time
compose starts values 0 401n 801n 1201n
compose ends values 400n 800n 1200n 1600n
foreach k 1 2 3 4
  let from = starts[$k - 1]
  let to = ends[$k - 1]
  meas tran trip when v(outp)=half rise=1 from=$&from to=$&to
  meas tran at_inp find v(inp) at=trip
  meas tran at_inn find v(inn) at=trip
  let vos_mv = (at_inp - at_inn) * 1000
  echo "vos{$k}_mv = $&vos_mv"
  unlet trip at_inp at_inn
end
.endc
.end
