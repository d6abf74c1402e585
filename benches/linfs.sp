linfs: linear-range full scale, time to 1.4 V at 150 nA
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param hold_rise=2140n
* klu: about a fifth less ngspice time than the default solver here, the same output to a few uV
.options klu

.control
save v(out)
alter ipd dc = 150e-9
alter vrange_s dc = 0
stop when v(out) > 1.4
tran 0.5n 3.3u 0 0.5n
meas tran tfull when v(out)=1.4 rise=1
let phases = @vrst1_s[pwl]
let tstart = phases[2]
let ifs = 150e-9 * (tfull - tstart) / 2e-6 * 1e9
echo "ifs_na = $&ifs"
rusage time
.endc
.end
