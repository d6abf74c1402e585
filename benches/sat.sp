sat: extended-range saturation current, time to 1.4 V at 2.5 uA
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
* hold stays low: the last switches may come after 2.740 us
.param hold_rise=10u

.control
save v(out)
alter ipd dc = 2.5e-6
* integrate up to 3.0 us so that 1.4 V is reached at every corner
tran 0.5n 3.9u 0 0.5n
meas tran tfull when v(out)=1.4 rise=1
let isat = 2.5e-6 * (tfull - 0.9e-6) / 2e-6 * 1e6
echo "isat_ua = $&isat"
rusage time
.endc
.end
