noise_sat: saturation current of the whole channel, as the sat bench takes it
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/channel.spice
@FIXTURE@
* hold stays low: the last switches may come after hold's place in a line
.param hold_rise=10u
* klu: about a fifth less ngspice time than the default solver here, the same output to a few uV
.options klu

.control
save v(out)
alter ipd dc = 2.5e-6
* integrate up to 3.0 us so that 1.4 V is reached at every corner; nothing is read past it
stop when v(out) > 1.4
tran 0.5n 3.3u 0 0.5n
meas tran tfull when v(out)=1.4 rise=1
let phases = @vrst1_s[pwl]
let tstart = phases[2]
let isat = 2.5e-6 * (tfull - tstart) / 2e-6
let isat_ua = isat * 1e6
echo "isat_ua = $&isat_ua"
rusage time
.endc
.end
