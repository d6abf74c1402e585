model_line: whole channel, one line at one agreement current: output and segment code at the read
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/channel.spice
@FIXTURE@
.param hold_rise=2740n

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
* 1 ns steps at most: the 530 nA line at tt reads within 0.01 mV of 0.5 ns steps in two thirds of the time
tran 0.5n 2.9u 0 1n
rusage time
let npts = length(v(out))
let vo = v(out)[npts-1]
let half = vsupply / 2
let code = (v(seg0)[npts-1] gt half) + 2 * (v(seg1)[npts-1] gt half) + 4 * (v(seg2)[npts-1] gt half)
echo "vout_@TAG@ = $&vo"
echo "code_@TAG@ = $&code"
.endc
.end
