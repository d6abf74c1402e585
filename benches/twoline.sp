twoline: four lines in one run, the range changed while line is high
.include $ROOT/spice/channel.spice
.include $ROOT/benches/supplies.spice

* line phases every 3 us: line to 0.850 us, rst2 0.898, rst1 0.900, rst3 0.902, hold from 2.740 us. The first
* line starts 0.6 us late into its reset, since the operating point is already the settled reset state
vline_s line_s 0 pulse({vdd} 0 250n 0.5n 0.5n 2149n 3u)
rline   line_s  line 200
vrst2_s rst2_s  0 pulse({vdd} 0 298n 0.5n 0.5n 2101n 3u)
rrst2   rst2_s  rst2 200
vrst1_s rst1_s  0 pulse({vdd} 0 300n 0.5n 0.5n 2099n 3u)
rrst1   rst1_s  rst1 200
vrst3_s rst3_s  0 pulse({vdd} 0 302n 0.5n 0.5n 2097n 3u)
rrst3   rst3_s  rst3 200
vhold_s hold_s  0 pulse(0 {vdd} 2140n 0.5n 0.5n 259n 3u)
rhold   hold_s  hold 200

* linear, extended, linear, linear: range and photocurrent change while line is high
vrange_s range_s 0 pwl(0 0 2500n 0 2500.5n {vdd} 5500n {vdd} 5500.5n 0)
rrange  range_s range 200
ipd pd 0 pwl(0 60n 2450n 60n 2460n 6u 5450n 6u 5460n 2.5u 8450n 2.5u 8460n 60n)
cpd pd 0 0.5p

xch vdd 0 vref vrefc vtop pd out rst1 rst2 rst3 line hold range seg0 seg1 seg2 channel

* klu: about a fifth less ngspice time than the default solver here, the same output to a few uV
.options klu

* next stage
cload out 0 1p
xff0 0 seg0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xff1 0 seg1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xff2 0 seg2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1

.control
save v(out) v(seg0) v(seg1) v(seg2) v(pd)
* 1 ns steps at most, as in the line bench (there each test current at tt read within 0.1 mV of 0.5 ns steps)
tran 0.5n 11.3u 0 1n
rusage time
let half = @vsup[dc] / 2

* each line read 2.0 us after its rst1; one bit a step: 000 001 011 010 110
compose expect values 0 6 0 0
let misses = 0
let k = 0
foreach at 2.3u 5.3u 8.3u 11.3u
  meas tran vo find v(out) at=$at
  meas tran b0 find v(seg0) at=$at
  meas tran b1 find v(seg1) at=$at
  meas tran b2 find v(seg2) at=$at
  let code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half)
  if code ne expect[k]
    let misses = misses + 1
  end
  echo "vout_line$&k = $&vo"
  echo "code_line$&k = $&code"
  if k eq 0
    let first = vo
  end
  if k eq 3
    let last = vo
  end
  let k = k + 1
end
meas tran pd_min min v(pd) from=5.4u to=8.4u
echo "pd_min_railed_v = $&pd_min"
let repeat_mv = abs(last - first) * 1000
echo "repeat_mv = $&repeat_mv"
echo "seg_errors = $&misses"
.endc
.end
