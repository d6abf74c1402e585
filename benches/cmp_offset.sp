cmp_offset: comparator trip point against each tap, on the core

vdd vdd 0 {vdd}
vr vr0 0 0.4
rr vr0 vref 20

* as in the cmp bench: inp is the core's out, inn its ref; the ota's output stays apart
vh hi 0 {vdd}
x1 vdd 0 vref pd ainn cr hi 0 hi drive inp inn outp core
cpd pd 0 0.5p
cint pd cr 0.2p
cdr drive 0 1p
* the ota as a follower of vref, so that its high-gain point does not stall the operating point
rfb drive ainn 1k

* slow ramps, 0.05 mV/ns from tap - 30 mV to tap + 30 mV for each tap. A dc sweep gave the same trip
* within 0.2 mV but started gmin stepping at every point of the core and ran 25 times longer.
vinp inp0 0 pwl(0 0.57 1200n 0.63 1201n 0.77 2400n 0.83 2401n 0.97 3600n 1.03 3601n 1.17 4800n 1.23)
rinp inp0 inp 100
vinn inn0 0 pwl(0 0.6 1200.5n 0.6 1201n 0.8 2400.5n 0.8 2401n 1.0 3600.5n 1.0 3601n 1.2)
rinn0 inn0 inn 9k

.control
save v(inp) v(inn) v(outp)
let half = @vh[dc] / 2
* the ramps are slow and the trip is resolved by the error control, so the step may grow
tran 1n 4800n 0 10n
rusage time
compose starts values 0 1201n 2401n 3601n
compose ends values 1200n 2400n 3600n 4800n
foreach k 1 2 3 4
  let from = starts[$k - 1]
  let to = ends[$k - 1]
  meas tran trip when v(outp)=half rise=1 from=$&from to=$&to
  meas tran at_inp find v(inp) at=trip
  meas tran at_inn find v(inn) at=trip
  let offset_mv = (at_inp - at_inn) * 1000
  echo "offset_t{$k}_mv = $&offset_mv"
end
.endc
.end
