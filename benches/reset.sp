reset: output reset error after offset cancellation, dark line
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

.control
save v(out) v(vref)
tran 0.5n 1.0u 0 0.5n
* averaged over the last 40 ns, 58 ns after the loop closes
meas tran vout avg v(out) from=960n to=1.0u
meas tran vrefin avg v(vref) from=960n to=1.0u
let err = (vout - vrefin) * 1e3
echo "err_mv = $&err"
.endc
.end
