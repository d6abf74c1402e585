power: quiescent supply power over one dark line, and the dark output at the read
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param hold_rise=2140n

* 20 ps steps while a phase's edge moves the switches (their channel charge sets the dark
* output); the corners of these sources are breakpoints, so the step grows between the edges
vfine_l fine_l 0 pulse(0 1 {t_line - 0.2n} 20p 20p 20p 80p 20)
rfine_l fine_l 0 1meg
vfine2 fine2 0 pulse(0 1 {t_rst2 - 0.2n} 20p 20p 20p 80p 20)
rfine2 fine2 0 1meg
vfine1 fine1 0 pulse(0 1 {t_rst1 - 0.2n} 20p 20p 20p 80p 20)
rfine1 fine1 0 1meg
vfine3 fine3 0 pulse(0 1 {t_rst3 - 0.2n} 20p 20p 20p 80p 20)
rfine3 fine3 0 1meg
vfine_h fine_h 0 pulse(0 1 {hold_rise - 0.2n} 20p 20p 20p 80p 20)
rfine_h fine_h 0 1meg

* klu: about a fifth less ngspice time than the default solver here, the same output to a few uV
.options klu

.control
save i(vsup) v(out) v(vref)
* a transient, not an operating point: a failed one would leave the latches undefined
tran 20p 2400n 0 5n
rusage time

* one dark line of 3 us: the 2.4 us simulated, which start 0.6 us into the line's reset, and
* the reset's first 0.6 us, which the operating point stands for, at the reset's own current
meas tran qrun integ i(vsup) from=0 to=2400n
meas tran ireset avg i(vsup) from=0 to=240n
let pq = -(qrun + 600n * ireset) / 3u * @vsup[dc] * 1e3
echo "pq_mw = $&pq"

* dark output at the read, 2 us after rst1 falls
let phases = @vrst1_s[pwl]
let tread = phases[2] + 2u
meas tran vout find v(out) at=$&tread
meas tran vrefin find v(vref) at=$&tread
let dark = (vout - vrefin) * 1e3
echo "dark_out_mv = $&dark"
.endc
.end
