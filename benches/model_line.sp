model_line: whole channel, one line at one agreement current: output and segment code at the read
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/channel.spice
@FIXTURE@
.param hold_rise=2140n
* klu: about a fifth less ngspice time than the default solver here, the same output to a few uV
.options klu

.control
set numdgt=10
save v(out) v(seg0) v(seg1) v(seg2)
let vsupply = @vsup[dc]
alter ipd dc = @CURRENT@
* range: 1 extended, 0 linear
if @RANGE@ gt 0.5
  alter vrange_s dc = vsupply
else
  alter vrange_s dc = 0
end
* the fixture's phases: rst1 falls at 0.300 us, hold rises at 2.140 us, the read is at 2.300 us.
* 1 ns steps at most: at tt the 530 nA line read 0.01 mV off
* 0.5 ns steps, and at ff_hot the line just over the t4 threshold the same to 0.01 mV; with 2 ns steps that
* line missed its last switch
tran 0.5n 2.3u 0 1n
rusage time
let npts = length(v(out))
let vo = v(out)[npts-1]
let half = vsupply / 2
let code = (v(seg0)[npts-1] gt half) + 2 * (v(seg1)[npts-1] gt half) + 4 * (v(seg2)[npts-1] gt half)
echo "vout_@TAG@ = $&vo"
echo "code_@TAG@ = $&code"
.endc
.end
