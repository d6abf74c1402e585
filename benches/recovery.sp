recovery: output recovery after each capacitor switch at 0.25 uA
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
* hold stays low: the third and fourth switches come after 2.140 us
.param hold_rise=10u
* klu: about a fifth less ngspice time than the default solver here, the same output to a few uV
.options klu

.control
save v(out) v(seg0) v(seg1) v(seg2)
alter ipd dc = 0.25e-6

* 8.5 us of integration at most: the fourth switch comes near 7.6 us at ss_cold. The settling fit
* after a switch spans 1 us, so the run ends 1.1 us after the fourth (seg2 rises only there)
let half = @vsup[dc] / 2
let tlast = 8.8e-6
stop when v(seg2) > $&half
tran 0.5n 8.8u 0 0.5n
delete all
let npts = length(time)
let tend = time[npts-1] + 1.1e-6
if time[npts-1] lt tlast
  if tend lt tlast
    stop when time > $&tend
  end
  resume
end

set wr_singlescale
set wr_vecnames
wrdata recovery.dat v(out) v(seg0) v(seg1) v(seg2)
rusage time
.endc
.end
