# CPU of a whole CI run: attempts

The CPU time of a whole .ci/run on a clean clone (user plus system, children included) must be at most
5,400 s, so that a 2-core CI machine finishes within an hour, with no row, corner, mismatch sample or fault
dropped. The first release's run read 9,101 s alone on 8 cores, ngspice 98 % of it.

| attempt | change | CPU of the run | note |
|---|---|---|---|
| 1 | every bench cut to what its figure needs (below), commit 5e3a359 | 10,744 s (ngspice 9,787 s), 62.6 min of wall clock on 8 cores, four simulations at once | missed; the same unchanged decks ran about twice as slow as in the first release's run |

## Attempt 1

The change: line phases 0.6 us earlier in every line bench (the operating point is the settled reset
state); sat, linfs and the noise bench's saturation run stop once the output passes 1.4 V; recovery stops
1.1 us after its fourth switch; klu in every long transient (line, line_mc, twoline, sat, linfs, recovery,
power, reset, hold_race and the model bench's lines); the reset, power, rstnet, bank and cmp benches take
20 ps (50 ps) steps only over the switch edges, with references in doc/bench_times.md; cmp_offset at 10 ns
steps; hold_race starts each trial from the counter's latch state set up by the circuit in the same run and
simulates only the race window; the model bench runs its decks one at a time with shorter block decks; the
noise bench is two decks, its .noise runs without the line fixture.

Measured in the .ci/run of 5e3a359 (doc/bench_times.md): 10,744 s of CPU. Paired runs of the old and the new
bench under the same load gave these ratios of ngspice time at tt: hold_race 0.37 (1,977 to 740 s), then
0.73 for klu on its trials (121 to 89 s); reset 0.13 a sample (50.6 to 6.7 s); rstnet 0.47; cmp 0.27; bank
0.15; power 0.42; cmp_offset 0.43 a sample; the noise bench 0.36 as one deck (523 to 186 s); linfs 0.51;
klu on a line 0.79 (47 to 37 s); the model bench 0.84 before klu (802 to 678 s). Decks that did not change ran slower in this run than in the first release's: the
stability bench read 12.9 s at tt against 6.0 s, startup 9.6 s against 3.4 s, and at the session's start
the same stability deck read 8.0 s alone on this machine. One deck read 28 s alone, 35 s with three
copies beside it and 44 s with seven (the reason .ci/run now runs at most four simulations at once).
Taken at the stability deck's ratio of 2.15, the run would have read about 5,000 s on the first release's
machine; that is an estimate, not a measurement, and the limit stands as missed.

Where the time is now (ngspice seconds over the three corners): hold_race 1,825, the model bench 1,456 and
its rerun under bank_c2_unit_short 1,174, rstnet 914, line 902, twoline 714, line_mc 681, recovery 596. Levers
not yet taken: rstnet's dc sweep falls back to gmin stepping at each of its 106 points (about two thirds of
that bench), and a slow transient ramp would replace it as it did in cmp_offset; each hold_race trial solves
an operating point of the whole counter before its 45 to 60 time points; the line benches' 1 ns step limit
has no converged reference yet, so it is unchanged.
