sat: extended-range saturation current, time to 1.4 V at 2.5 uA
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
* hold stays low: the last switches may come after 2.140 us
.param hold_rise=10u
* klu: about a fifth less ngspice time than the default solver here, the same output to a few uV
.options klu

.control
save v(out)
alter ipd dc = 2.5e-6
* integrate up to 3.0 us so that 1.4 V is reached at every corner; nothing is read past it
stop when v(out) > 1.4
tran 0.5n 3.3u 0 0.5n
meas tran tfull when v(out)=1.4 rise=1
let phases = @vrst1_s[pwl]
let tstart = phases[2]
let isat = 2.5e-6 * (tfull - tstart) / 2e-6 * 1e6
echo "isat_ua = $&isat"
rusage time
.endc
.end
