hold_race: a rising cmp edge stepped across the rising hold edge, counter netlist alone

* start: the count (0 to 3) that the trial steps from, one run each
.param start=0
vstart count_start 0 dc {start}

vdd vdd 0 {vdd}
vr r0 0 {vdd}
rr r0 range 200

* clear, then start pulses 3 ns apart; hold rises at 15 ns, and the race edge follows
* it by an offset that the control block sets
vl l0 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
rl l0 line 200
vh h0 0 pwl(0 0 15n 0 15.5n {vdd})
rh h0 hold 200
vc c0 0 pwl(0 0 1n 0)
rc c0 cmp 200

xc a1 a2 a3 a4 ab1 ab2 ab3 ab4 cmp hold line p1 p2 p3 p4 pb1 pb2 pb3 pb4 range s0 s1 s2
+ l1 l2 l3 l4 lb1 lb2 lb3 lb4 vdd 0 seg_counter

* next stage on seg; gate loads of the bank and multiplexer switches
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
let delay_ps = 0
let bad = 0
let reads_old = 0
let reads_new = 0
let offset = 0
let last = 0
let code = 0

* how long hold takes to reach the moving bit's d pin: race edge 3 ns late
let edge = 18e-9
let edge_top = edge + 0.5e-9
alter @vc[pwl] = [ 0 0 $pulses $&edge 0 $&edge_top $&vv 25e-9 $&vv ]
save v(s0) v(s1) v(s2) v(hold) v(xc.next0) v(xc.next1) v(xc.next2)
tran 10p 25n 0 0.5n
meas tran t_hold when v(hold)=half rise=1
if bit eq 0
  meas tran t_d when v(xc.next0)=half cross=1 from=15n
end
if bit eq 1
  meas tran t_d when v(xc.next1)=half cross=1 from=15n
end
if bit eq 2
  meas tran t_d when v(xc.next2)=half cross=1 from=15n
end
let delay_ps = (t_d - t_hold) * 1e12
echo "d_delay_ps = $&delay_ps"
destroy all

* race edges every 10 ps from 200 ps before the hold edge to 200 ps after d moves
let offset = -200
let last = delay_ps + 200
while offset le last
  let edge = 15e-9 + offset * 1e-12
  let edge_top = edge + 0.5e-9
  alter @vc[pwl] = [ 0 0 $pulses $&edge 0 $&edge_top $&vv 25e-9 $&vv ]
  save v(s0) v(s1) v(s2)
  tran 10p 25n 0 0.5n
  meas tran b0 find v(s0) at=23n
  meas tran b1 find v(s1) at=23n
  meas tran b2 find v(s2) at=23n
  let code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half)
  if code eq old
    let reads_old = reads_old + 1
  else
    if code eq new
      let reads_new = reads_new + 1
    else
      let bad = bad + 1
      echo "offset $&offset ps: code $&code"
    end
  end
  destroy all
  let offset = offset + 10
end
echo "reads_old = $&reads_old"
echo "reads_new = $&reads_new"
* both sides of the race must be seen, or the sweep missed it
if reads_old gt 0 & reads_new gt 0
  echo "bad_codes = $&bad"
else
  echo "the sweep did not cross the race: no figure"
end
rusage time
.endc
.end
