power: quiescent supply power over one dark line
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param hold_rise=2740n

.control
save i(vsup)
* a transient, not an operating point: a failed one would leave the latches undefined
tran 0.5n 3u 0 0.5n
meas tran iavg avg i(vsup) from=0 to=3u
let pq = -iavg * @vsup[dc] * 1e3
echo "pq_mw = $&pq"
rusage time
.endc
.end
