recovery: output recovery after each capacitor switch at 0.25 uA
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
* hold stays low: the third and fourth switches come after 2.740 us
.param hold_rise=10u

.control
save v(out) v(seg0) v(seg1) v(seg2)
alter ipd dc = 0.25e-6
* 8.5 us of integration: the fourth switch comes near 7.4 us at ss_cold
tran 0.5n 9.4u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata recovery.dat v(out) v(seg0) v(seg1) v(seg2)
rusage time
.endc
.end
