reset: output reset error of the core after offset cancellation, dark
.include $ROOT/spice/channel.spice
.include $ROOT/benches/supplies.spice

* reset phases in a line's order and spacing, 0.8 us earlier than in a line: the operating
* point is the settled reset state, so the 0.9 us of a line's reset adds nothing
vrst2_s rst2_s  0 pwl(0 {vdd} 98n {vdd} 98.5n 0)
rrst2   rst2_s  rst2 200
vrst1_s rst1_s  0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
rrst1   rst1_s  rst1 200
vrst3_s rst3_s  0 pwl(0 {vdd} 102n {vdd} 102.5n 0)
rrst3   rst3_s  rst3 200

* counter outputs at count 0: bank precharging, t1 selected
xcore vdd 0 vref vrefc vtop pd inn out out cmpo rst1 rst2 rst3
+ hi hi hi hi lo lo lo lo  lo lo lo lo hi hi hi hi  hi lo lo lo lo hi hi hi channel_analog

* photodiode, dark; next stage; the counter's clock input
cpd pd 0 0.5p
cload out 0 1p
xclk cmpo 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.control
save v(out) v(vref)
* the switches' channel charge needs 20 ps steps; coarser steps read 2 to 3 mV off
tran 20p 200n 0 20p
rusage time
* averaged over the last 40 ns, 58 ns after the loop closes
meas tran vout avg v(out) from=160n to=200n
meas tran vrefin avg v(vref) from=160n to=200n
let err = (vout - vrefin) * 1e3
echo "err_mv = $&err"
.endc
.end
