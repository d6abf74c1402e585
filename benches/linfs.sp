linfs: linear-range full scale, time to 1.4 V at 150 nA
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param hold_rise=2740n

.control
save v(out)
alter ipd dc = 150e-9
alter vrange_s dc = 0
tran 0.5n 3.9u 0 0.5n
meas tran tfull when v(out)=1.4 rise=1
let ifs = 150e-9 * (tfull - 0.9e-6) / 2e-6 * 1e9
echo "ifs_na = $&ifs"
rusage time
.endc
.end
