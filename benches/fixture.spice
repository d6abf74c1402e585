* channel fixture: supply, references, line phases, photodiode and loads

.include $ROOT/benches/supplies.spice

* line phases 0.6 us earlier than a line's (line 0.250 us, rst2 0.298 us, rst1 0.300 us, rst3 0.302 us,
* read 2.300 us): the operating point already holds line, rst1, rst2 and rst3 high and the bank
* precharged, which is all that a line's first 0.85 us does; times after rst1 falls are a line's
.param t_line=250n t_rst2=298n t_rst1=300n t_rst3=302n t_read=2300n
vline_s line_s 0 pwl(0 {vdd} {t_line} {vdd} {t_line + 0.5n} 0)
rline   line_s  line 200
vrst2_s rst2_s  0 pwl(0 {vdd} {t_rst2} {vdd} {t_rst2 + 0.5n} 0)
rrst2   rst2_s  rst2 200
vrst1_s rst1_s  0 pwl(0 {vdd} {t_rst1} {vdd} {t_rst1 + 0.5n} 0)
rrst1   rst1_s  rst1 200
vrst3_s rst3_s  0 pwl(0 {vdd} {t_rst3} {vdd} {t_rst3 + 0.5n} 0)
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
