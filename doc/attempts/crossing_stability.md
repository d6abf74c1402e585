# Phase margin at the crossing ss, -40 C, 1.62 V, res and cap low: attempts

`make crossings` (doc/crossings.md) reads a worst phase margin of 58.3 degrees at this crossing, the reset loop
being the worst (unity gain at 30.5 MHz, phase -121.7 degrees); the integrating loops keep 68 degrees and more,
and the three sign-off corners 64.8 / 70.9 / 67.3 degrees. The plan asks 60 degrees in every loop. Each attempt
below is a study on a copy of the extracted core's netlist in the run folder of
`signoff sim benches/crossings.toml stability --corner ss_rc_low`, with one device changed, run with the same deck.

| attempt | change | worst phase margin at the crossing | cost |
|---|---|---|---|
| 1 | rst2 wider (the reset loop runs through it): W = 3 and 4 um in place of 2 | 59.35 / 59.88 deg | rst2's charge on inn grows with W (reset error) |
| 2 | both nulling resistors 0.9, 1.1 and 1.2 times as long | 58.29 / 56.94 / 54.27 deg | none: it does not help |
| 3 | both Miller capacitors 1.05 times as wide and as long (10 % more area) | 62.34 deg (66.12 at 21 % more) | segment 0's loop slows by 9 %; the line bench at tt on the same edited netlist reads function_tt 2.017 % against 2 % (1.892 % as drawn) |

Analysis: at this crossing the Miller capacitors and the nulling resistors sit at their low corner together, so
the unity gain rises while the compensating zero moves up. Margin can be bought with more compensation only
(attempt 3), and the segment-0 loop's read lag, which takes most of function_tt at tt (the 60 nA linear line
reads 1.89 % low), grows with it past the 2 % limit; a wider rst2 does not reach 60 degrees. The crossing stays
open at 58.3 degrees, listed in signoff/pending.
