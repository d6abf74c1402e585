hold_race: a rising cmp edge stepped across the rising hold edge, counter netlist alone

* start: the count (0 to 3) that the trial steps from, one run each
.param start=0
vstart count_start 0 dc {start}

* klu: about a quarter less ngspice time than the default solver here, the same reads
.options klu

vdd vdd 0 {vdd}
vr r0 0 {vdd}
rr r0 range 200

* the control block sets line, hold and cmp for the set-up run and for each trial
vl l0 0 pwl(0 0 1n 0)
rl l0 line 200
vh h0 0 pwl(0 0 1n 0)
rh h0 hold 200
vc c0 0 pwl(0 0 1n 0)
rc c0 cmp 200

* the counter, the next stage on seg, gate loads of the bank and multiplexer switches; a subcircuit
* of the deck, since signoff renames the inner nodes of a counter instance at the top level as if the
* counter were extracted, and the .ic lines below name its flip-flops' nodes
.subckt loaded_counter cmp hold line range s0 s1 s2 vdd
xc a1 a2 a3 a4 ab1 ab2 ab3 ab4 cmp hold line p1 p2 p3 p4 pb1 pb2 pb3 pb4 range s0 s1 s2
+ l1 l2 l3 l4 lb1 lb2 lb3 lb4 vdd 0 seg_counter

xff0 0 s0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xff1 0 s1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xff2 0 s2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
ca1 a1 0 40f
ca2 a2 0 120f
ca3 a3 0 360f
ca4 a4 0 1p
cab1 ab1 0 40f
cab2 ab2 0 120f
cab3 ab3 0 360f
cab4 ab4 0 1p
cp1 p1 0 40f
cp2 p2 0 120f
cp3 p3 0 360f
cp4 p4 0 1p
cpb1 pb1 0 40f
cpb2 pb2 0 120f
cpb3 pb3 0 360f
cpb4 pb4 0 1p
cl1 l1 0 10f
cl2 l2 0 10f
cl3 l3 0 10f
cl4 l4 0 10f
clb1 lb1 0 10f
clb2 lb2 0 10f
clb3 lb3 0 10f
clb4 lb4 0 10f
.ends
xrace cmp hold line range s0 s1 s2 vdd loaded_counter

* the slave latch of each flip-flop is the only state at rest (its master follows d while the clock
* is low): each trial starts from the start count's levels there, the operating point solves every
* other node, and the set-up run checks that this is where the pulses leave the counter. Inner nodes
* of series stacks between off transistors differ: the operating point gives their leakage level,
* the pulses leave charge there. The next stage's flip-flops, never clocked, hold the same bits.
.param bit0={(start > 0.5 && start < 2.5) ? vdd : 0}
.param bit1={start > 1.5 ? vdd : 0}
.ic v(xrace.xc.x_26_.a_1108_47#)={bit0} v(xrace.xc.x_26_.a_1283_21#)={vdd - bit0}
.ic v(xrace.xc.x_27_.a_1108_47#)={bit1} v(xrace.xc.x_27_.a_1283_21#)={vdd - bit1}
.ic v(xrace.xc.x_28_.a_1108_47#)=0 v(xrace.xc.x_28_.a_1283_21#)={vdd}
.ic v(xrace.xff0.a_891_413#)={bit0} v(xrace.xff0.a_1059_315#)={vdd - bit0}
.ic v(xrace.xff1.a_891_413#)={bit1} v(xrace.xff1.a_1059_315#)={vdd - bit1}
.ic v(xrace.xff2.a_891_413#)=0 v(xrace.xff2.a_1059_315#)={vdd}

.control
* digital timing at 10 ps: the default tolerance serves, and is four times faster
option reltol=1e-3
let k = floor(@vstart[dc] + 0.5)
let vv = @vr[dc]
let half = vv / 2

* codes one bit a step, the bit that moves out of each, and the pulses before the race
compose codes values 0 1 3 2 6
compose moving values 0 1 0 2
let old = codes[k]
let new = codes[k + 1]
let bit = moving[k]
set pulses = ""
let j = 0
while j lt k
  let rise = 4e-9 + 3e-9 * j
  let top = rise + 0.5e-9
  let fall = rise + 1.5e-9
  let low = fall + 0.5e-9
  set pulses = "$pulses $&rise 0 $&top $&vv $&fall $&vv $&low 0"
  let j = j + 1
end

* counters and figures live in the constant plot, across the runs
set checked = ( s0 s1 s2 xrace.q0 xrace.q1 xrace.q2 xrace.xc.next0 xrace.xc.next1 xrace.xc.next2
+ xrace.xc.toggle0 xrace.xc.toggle1 xrace.xc.toggle2 xrace.xc.enable
+ xrace.a1 xrace.a2 xrace.a3 xrace.a4 xrace.ab1 xrace.ab2 xrace.ab3 xrace.ab4
+ xrace.p1 xrace.p2 xrace.p3 xrace.p4 xrace.pb1 xrace.pb2 xrace.pb3 xrace.pb4
+ xrace.l1 xrace.l2 xrace.l3 xrace.l4 xrace.lb1 xrace.lb2 xrace.lb3 xrace.lb4
+ xrace.xc.x_26_.a_543_47# xrace.xc.x_26_.a_761_289# xrace.xc.x_26_.a_1108_47# xrace.xc.x_26_.a_1283_21#
+ xrace.xc.x_27_.a_543_47# xrace.xc.x_27_.a_761_289# xrace.xc.x_27_.a_1108_47# xrace.xc.x_27_.a_1283_21#
+ xrace.xc.x_28_.a_543_47# xrace.xc.x_28_.a_761_289# xrace.xc.x_28_.a_1108_47# xrace.xc.x_28_.a_1283_21#
+ xrace.xff0.a_891_413# xrace.xff0.a_1059_315# xrace.xff1.a_891_413# xrace.xff1.a_1059_315#
+ xrace.xff2.a_891_413# xrace.xff2.a_1059_315# )
let rest = vector(55)
let start_mv = 0
let setup_code = -1
let start_code = -1
let delay_ps = 0
let bad = 0
let unsettled = 0
let reads_old = 0
let reads_new = 0
let offset = 0
let last = 0
let edge = 0
let code = 0
let i = 0

* set-up: a clear (which overrides the levels above), then the start pulses 3 ns apart with hold
* low; at 24 ns every node is at rest (at ss_cold the bank drivers still move 2.5 ns after a pulse)
alter @vl[pwl] = [ 0 $&vv 2e-9 $&vv 2.5e-9 0 24e-9 0 ]
alter @vh[pwl] = [ 0 0 24e-9 0 ]
alter @vc[pwl] = [ 0 0 $pulses 24e-9 0 ]
tran 10p 24n 0 0.5n
let at_rest = length(time) - 1
let setup_code = (v(s0)[at_rest] gt half) + 2 * (v(s1)[at_rest] gt half) + 4 * (v(s2)[at_rest] gt half)
let i = 0
foreach node $checked
  let rest[i] = v($node)[at_rest]
  let i = i + 1
end
destroy all

* the trials' start against the set-up's rest, up to the hold edge
alter @vl[pwl] = [ 0 0 1e-9 0 ]
alter @vh[pwl] = [ 0 0 0.5e-9 0 1e-9 $&vv ]
alter @vc[pwl] = [ 0 0 1e-9 0 ]
tran 10p 0.5n 0 0.5n
let at_hold = length(time) - 1
let start_code = (v(s0)[at_hold] gt half) + 2 * (v(s1)[at_hold] gt half) + 4 * (v(s2)[at_hold] gt half)
let i = 0
foreach node $checked
  let gap = abs(v($node)[at_hold] - rest[i]) * 1000
  if gap gt start_mv
    let start_mv = gap
  end
  let i = i + 1
end
echo "start_code = $&start_code"
echo "start_gap_mv = $&start_mv"
destroy all

* how long hold takes to reach the moving bit's d pin, cmp held low; 10 ps steps at most, since
* the trials' 0.5 ns limit reads it about 20 % short (273 ps against 340 ps at 5 to 20 ps, tt, count 3)
alter @vc[pwl] = [ 0 0 2e-9 0 ]
save v(hold) v(xrace.xc.next0) v(xrace.xc.next1) v(xrace.xc.next2)
tran 10p 2n 0 10p
meas tran t_hold when v(hold)=half rise=1
if bit eq 0
  meas tran t_d when v(xrace.xc.next0)=half cross=1 from=0.5n
end
if bit eq 1
  meas tran t_d when v(xrace.xc.next1)=half cross=1 from=0.5n
end
if bit eq 2
  meas tran t_d when v(xrace.xc.next2)=half cross=1 from=0.5n
end
let delay_ps = (t_d - t_hold) * 1e12
echo "d_delay_ps = $&delay_ps"
destroy all

* race edges every 10 ps from 200 ps before the hold edge to 200 ps after d moves; each trial
* reads the code 2 ns after its edge, where every seg bit is at a rail
let offset = -200
let last = delay_ps + 200
while offset le last
  let edge = 0.5e-9 + offset * 1e-12
  let edge_top = edge + 0.5e-9
  let read = edge + 2e-9
  alter @vc[pwl] = [ 0 0 $&edge 0 $&edge_top $&vv $&read $&vv ]
  save v(s0) v(s1) v(s2)
  tran 10p $&read 0 0.5n
  let at_read = length(time) - 1
  let code = (v(s0)[at_read] gt half) + 2 * (v(s1)[at_read] gt half) + 4 * (v(s2)[at_read] gt half)
  echo "offset $&offset ps: code $&code"
  let off0 = abs(v(s0)[at_read] - vv * (v(s0)[at_read] gt half))
  let off1 = abs(v(s1)[at_read] - vv * (v(s1)[at_read] gt half))
  let off2 = abs(v(s2)[at_read] - vv * (v(s2)[at_read] gt half))
  if off0 gt 0.1 * vv | off1 gt 0.1 * vv | off2 gt 0.1 * vv
    let unsettled = unsettled + 1
    echo "offset $&offset ps: a seg bit between the rails"
  end
  if code eq old
    let reads_old = reads_old + 1
  else
    if code eq new
      let reads_new = reads_new + 1
    else
      let bad = bad + 1
    end
  end
  destroy all
  let offset = offset + 10
end
echo "reads_old = $&reads_old"
echo "reads_new = $&reads_new"
* the count must start where the pulses left it, both sides of the race must be seen, and every
* read must be settled, or there is no figure
if setup_code ne old | start_code ne old | start_mv gt 10
  echo "the trials do not start from the count that the pulses set up: no figure"
else
  if unsettled gt 0
    echo "a read came before the seg bits settled: no figure"
  else
    if reads_old gt 0 & reads_new gt 0
      echo "bad_codes = $&bad"
    else
      echo "the sweep did not cross the race: no figure"
    end
  end
end
rusage time
.endc
.end
