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
| 3 | r clamped from below: an lvt nfet MCL (0.5/0.5) from vdd to r, its gate vgc from a replica stack (MRQ, a pb-mirrored pfet 1/1 of about 1.2 uA, into MRC 0.5/0.5 over MRS 1/0.25, a copy of the second stage's MS at half its trip current), drawn in the comparator's free slots | 2.65 / 3.73 / 2.02 | DRC and LVS clean; cmp_offset missed (below); not kept |

Studies on edited copies of the extracted netlist at ss_cold, not layouts: with every wiring capacitor of the
comparator deleted the delay is 3.84 ns, and the schematic itself reads 3.76 ns, so 4 ns at ss_cold is at the
edge of this topology even without wiring. Both tails at twice their current (about 70 uA, over the 40 uA budget)
give 4.48 ns; mirrors at a quarter of their area give 4.64 ns but raise the offset's sigma from 6.0 to 9.9 mV.
Node r rests near 0.02 V and slews to about 0.75 V before the second stage trips, so its capacitance costs time
directly (1.77 ns of the wiring loss at ss_cold). Attempt 3 is that change of topology: r held up near the second stage's trip point by a clamp whose gate
tracks MS through a replica. Before drawing it, studies on copies of the extracted netlist at ss_cold with an
ideal gate source read 5.40, 5.03, 4.74, 4.41, 3.98 and 3.26 ns for gate levels 0.85 to 1.4 V, the last with
the nominal trip moved by 6.1 mV; with replica stacks, 3.71 ns at ss_cold but the nominal trip moved by 8.4 mV
at ff_hot (replica at 2.5 uA, MRS 4/0.25), and 4.09 ns at ss_cold with a quarter of that current. Drawn, the
half-current version met the delay at every corner (2.65 / 3.73 / 2.02 ns) and broke the offset: the comparator
offset rows (cmp_offset, 30 fixed-seed samples) read mean -/+ 3 sigma of -28.9..12.6 mV at tt, -28.5..18.7 mV
at ss_cold and -30.9..8.8 mV at ff_hot against +/-20 mV (-14.4..10.3, -15.0..15.0 and -14.2..8.3 mV without
the clamp); at tt the mean moved from about -2 to -8 mV and the sigma from about 4 to 7 mV. Analysis: to speed
the slew, the clamp must hold r within a few subthreshold slopes of MS's trip, and there it still carries part
of a microampere at the trip point (about half its replica current with a margin of n Vt ln 2), so its own
mismatch and MS's enter the trip; a margin that keeps the clamp off at the trip (about 115 mV at tt) gives back
the speed (4.09 ns at ss_cold with a quarter of the replica current). Within this topology and the plan's
40 uA, the 4 ns delay and the 20 mV offset are not met together: three attempts are recorded and the clamp is
not kept. The row stays in signoff/pending with its best figures, 4.29 / 5.69 / 3.47 ns (attempt 2). The delay bends no breakpoint: a late switch leaves
the output at tap_n + d/3 and the charge law holds, and at 12.5 mV/ns 5.7 ns of delay is 71 mV of overshoot
past t1, well inside the 0.6 V before the next threshold.
