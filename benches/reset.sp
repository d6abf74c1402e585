reset: output reset error of the core after offset cancellation, dark
.include $ROOT/spice/channel.spice
.include $ROOT/benches/supplies.spice

* reset phases as in a line: rst2 0.898 us, rst1 0.900 us, rst3 0.902 us
vrst2_s rst2_s  0 pwl(0 {vdd} 898n {vdd} 898.5n 0)
rrst2   rst2_s  rst2 200
vrst1_s rst1_s  0 pwl(0 {vdd} 900n {vdd} 900.5n 0)
rrst1   rst1_s  rst1 200
vrst3_s rst3_s  0 pwl(0 {vdd} 902n {vdd} 902.5n 0)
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
tran 20p 1.0u 0 20p
* averaged over the last 40 ns, 58 ns after the loop closes
meas tran vout avg v(out) from=960n to=1.0u
meas tran vrefin avg v(vref) from=960n to=1.0u
let err = (vout - vrefin) * 1e3
echo "err_mv = $&err"
.endc
.end
