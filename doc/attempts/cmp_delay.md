# Comparator delay: attempts

The row `cmp_delay` (comparator delay on a 12.5 mV/ns ramp through each tap, at most 4 ns) was met on the
schematic (3.20, 3.55 and 2.88 ns at tt, ss_cold and ff_hot with a bench bias current; 3.06 ns at tt with the
core's own bias) and missed once the core was drawn. Each attempt was run with benches/cmp.sp through
`signoff sim signoff/munrangectia.toml cmp` on the extracted core, and gives delay_ns at tt / ss_cold / ff_hot.

| attempt | change | delay_ns | note |
|---|---|---|---|
| 0 | first drawn comparator | 4.67 / 6.33 / 3.75 | r 7.1 fF, l 6.9 fF, s 3.7 fF of wiring |
| 1 | second stage moved beside the input pairs (the 14 um metal2 run of r removed), a quarter-unit n-tail device XMTN2 added | 4.34 / 5.75 / 3.51 | 29.7 to 38.6 uA at tt |
| 2 | attempt 1, with the l and tp tracks swapped so that tp sits between l and r | 4.29 / 5.69 / 3.47 | kept |

Studies on edited copies of the extracted netlist at ss_cold, not layouts: with every wiring capacitor of the
comparator deleted the delay is 3.84 ns, and the schematic itself reads 3.76 ns, so 4 ns at ss_cold is at the
edge of this topology even without wiring. Both tails at twice their current (about 70 uA, over the 40 uA budget)
give 4.48 ns; mirrors at a quarter of their area give 4.64 ns but raise the offset's sigma from 6.0 to 9.9 mV.
Node r rests near 0.02 V and slews to about 0.75 V before the second stage trips, so its capacitance costs time
directly (1.77 ns of the wiring loss at ss_cold). A third attempt has not been made: it needs a change of
topology, for example r pre-biased near the trip point, or smaller source-degenerated mirrors that keep the
offset. The row stays in signoff/pending with its figures. The delay bends no breakpoint: a late switch leaves
the output at tap_n + d/3 and the charge law holds, and at 12.5 mV/ns 5.7 ns of delay is 71 mV of overshoot
past t1, well inside the 0.6 V before the next threshold.
