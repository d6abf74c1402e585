* channel fixture: supply, references, line phases, photodiode and loads

.include $ROOT/benches/supplies.spice

* line phases: line 0.850 us, rst2 0.898 us, rst1 0.900 us, rst3 0.902 us
vline_s line_s 0 pwl(0 {vdd} 850n {vdd} 850.5n 0)
rline   line_s  line 200
vrst2_s rst2_s  0 pwl(0 {vdd} 898n {vdd} 898.5n 0)
rrst2   rst2_s  rst2 200
vrst1_s rst1_s  0 pwl(0 {vdd} 900n {vdd} 900.5n 0)
rrst1   rst1_s  rst1 200
vrst3_s rst3_s  0 pwl(0 {vdd} 902n {vdd} 902.5n 0)
rrst3   rst3_s  rst3 200
* hold: no switch after hold_rise (the deck sets it; past the run where a bench keeps hold low)
vhold_s hold_s  0 pwl(0 0 {hold_rise} 0 {hold_rise + 0.5n} {vdd})
rhold   hold_s  hold 200
vrange_s range_s 0 dc {vdd}
rrange  range_s range 200

* photodiode
ipd pd 0 dc 0
cpd pd 0 0.5p

xch vdd 0 vref vrefc vtop pd out rst1 rst2 rst3 line hold range seg0 seg1 seg2 channel

* next stage: sampling capacitor on out, a flip-flop input on each seg bit
cload out 0 1p
xff0 0 seg0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xff1 0 seg1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xff2 0 seg2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
