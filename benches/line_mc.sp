line_mc: the 1.61 uA line, four switches, under mismatch
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param hold_rise=2140n
* klu: about a fifth less ngspice time than the default solver here, the same output to a few uV
.options klu

.control
save v(out) v(seg0) v(seg1) v(seg2)
alter ipd dc = 1.61e-6
* 1 ns steps at most, as in the line bench (there each test current at tt read within 0.1 mV of 0.5 ns steps)
tran 0.5n 2.3u 0 1n
rusage time
let npts = length(v(out))
let vo = v(out)[npts-1]
let half = @vsup[dc] / 2
let code = (v(seg0)[npts-1] gt half) + 2 * (v(seg1)[npts-1] gt half) + 4 * (v(seg2)[npts-1] gt half)

* segment 4 (code 110) and an output between t4 and 1.4 V
let misses = 0
if code ne 6
  let misses = 1
end
if vo lt 1.2 | vo gt 1.4
  let misses = 1
end
echo "vout = $&vo"
echo "code = $&code"
echo "misses = $&misses"
.endc
.end
