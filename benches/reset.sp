reset: output reset error of the core after offset cancellation, dark
.include $ROOT/spice/channel.spice
.include $ROOT/benches/supplies.spice

* reset phases in a line's order and spacing, early in the run: the operating point is the
* settled reset state, so the 0.9 us of a line's reset adds nothing
vrst2_s rst2_s  0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
rrst2   rst2_s  rst2 200
vrst1_s rst1_s  0 pwl(0 {vdd} 22n {vdd} 22.5n 0)
rrst1   rst1_s  rst1 200
vrst3_s rst3_s  0 pwl(0 {vdd} 24n {vdd} 24.5n 0)
rrst3   rst3_s  rst3 200

* counter outputs at count 0: bank precharging, t1 selected
xcore vdd 0 vref vrefc vtop pd inn out out cmpo rst1 rst2 rst3
+ hi hi hi hi lo lo lo lo  lo lo lo lo hi hi hi hi  hi lo lo lo lo hi hi hi channel_analog

* photodiode, dark; next stage; the counter's clock input
cpd pd 0 0.5p
cload out 0 1p
xclk cmpo 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

* the switches' channel charge needs 20 ps steps (coarser steps read 2 to 3 mV off), but only
* while each switch's gate moves; the corners of these sources are breakpoints every 20 ps over
* each phase's edge, so the step grows in the settling between and after
vfine2 fine2 0 pulse(0 1 19.8n 20p 20p 20p 80p 20)
rfine2 fine2 0 1meg
vfine1 fine1 0 pulse(0 1 21.8n 20p 20p 20p 80p 20)
rfine1 fine1 0 1meg
vfine3 fine3 0 pulse(0 1 23.8n 20p 20p 20p 80p 20)
rfine3 fine3 0 1meg

* klu: about a fifth less ngspice time than the default solver here, the same output to a few uV
.options klu

.control
save v(out) v(vref)
tran 20p 344n 0 5n
rusage time
* averaged over 40 ns from 280 ns after the loop closes: over five read lags at every corner
meas tran vout avg v(out) from=304n to=344n
meas tran vrefin avg v(vref) from=304n to=344n
let err = (vout - vrefin) * 1e3
echo "err_mv = $&err"
.endc
.end
