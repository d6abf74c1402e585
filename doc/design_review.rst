Design review
=============

The plan was broken by hand calculation before any design work, with concrete cases worked through it. Each
finding below is a failing case, its severity, the fix carried by the design (or the reason for none) and the
test or run that covers it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The counter held clear until after integration starts: at 2.5 uA the output crosses t1 about 40 ns in,
       the only comparator edge falls inside the clear, no capacitor switches and the output rails on Cint.
     - fatal
     - line falls at 0.850 us, while rst2 still holds out at Vref + Vos, 0.2 V under t1.
     - ``line`` at 1.61 uA and ``sat`` at 2.5 uA, every corner; ``logic_bench`` (benches/logic_bench.sv, the
       counter RTL around the channel model in Icarus): a current whose first cmp edge comes 16 ns after
       integration starts counts 1 and joins C1.
   * - D2
     - Charge collected between rst1 and rst2 falling stays on pd; every bank capacitor then arrives carrying
       C_k times that offset, -4.7 % of full scale in segment 4.
     - fatal
     - rst2 falls first (0.898 us) while rst1 still clamps pd, then rst1 (0.900 us), then rst3 (0.902 us).
       rst1 has a half-size dummy and at most 400 Ohm on.
     - ``line`` at 530 nA and 1.61 uA within 2 % at tt (``function_tt``); ``model_agree`` at every corner
       (benches/model.tcl: transistor lines at 50 nA, 530 nA, 2 % under and over the corner's t4 threshold,
       0.95 I_sat and 60 nA linear against the model; the model carries rst1's I R_on and vpd0).
   * - D3
     - pfet_01v8 has a threshold of 1.14 V at ss, -40 C: a pfet_01v8 pair at 0.4 V needs its source above
       the 1.62 V supply; the comparator's nfet pair has no tail headroom at 0.6 V.
     - fatal
     - OTA pair of pfet_01v8_lvt; comparator with complementary lvt pairs.
     - ``stability``, ``line`` and ``sat`` at ss_cold; ``make crossings`` (ota and cmp benches at ss, 85 C,
       1.62 V).
   * - D4
     - Transmission gates of nfet_01v8 and pfet_01v8 pass nothing from about 0.85 to 1.2 V at ss_cold: t3,
       t4, the out-side bank switches and the SPDT stall.
     - fatal
     - Every switch on out, cr or a tap is a pair of lvt devices sized at its worst pass voltage at ss_cold.
       rst2, which only ever passes the 0.4 V reset level, is one lvt nfet with its dummy: the gate's pfet had
       0.4 V of drive there and carried almost none of the current.
     - ``bank`` bench on-resistance sweep 0.4 to 1.45 V; ``stability`` (the loop runs through the SPDT).
   * - D5
     - A 10 x 10 um cap_mim_m3_1 unit is 206 fF at tt: reconstructing with 200 fF reads -2.9 %.
     - serious
     - 9.85 x 9.85 um units, 200.0 fF at tt.
     - ``bank`` bench prints the unit capacitance at each corner; ``function_tt``.
   * - D6
     - At ss_cold the saturation current exceeds the 2.5 uA of the sat bench, so the output never reaches
       1.4 V within 2 us.
     - serious
     - ``sat`` integrates up to 3.0 us and takes I_sat = I t(1.4 V) / T_int.
     - ``isat_ext``, every corner.
   * - D7
     - At 0.25 uA the fourth switch comes after 7 us at ss_cold, after a 7 us recovery run.
     - serious
     - ``recovery`` integrates 8.5 us and has no figure unless four switches occur.
     - ``recovery`` every corner; ``tests/settle.test`` (three-switch case).
   * - D8
     - The read lags the charge law by tau_n of the loop and the switches' R_on C, a gain that differs by
       segment.
     - serious
     - GBW of at least 30 MHz into 2 pF; bank switches with equal R_on C_k of at most 5 ns.
     - ``line`` at 60 nA (linear) and 10 nA within 2 % at tt; ``model_agree`` at every corner, with the
       read lag tau_n of each segment measured by the model bench's lag deck.
   * - D9
     - An ideal-law model passes its INL by construction while the transistors carry errors such as D2.
     - serious
     - The model (model/channel.sv) carries every term of the law from its corner's block simulations:
       taps, vtop and vrefc; each capacitor with its parasitics; C0, the pd node and C_oi; the reset level of
       out and pd; rst1's R_on; the charge each capacitor brings as it joins (on the real ladder); the read
       lag of each segment; the comparator's trip and delay at each tap.
     - ``inl`` and ``model_agree`` at every corner (benches/model.tcl, the ``model`` bench); the planted
       fault ``bank_c2_unit_short`` (C2 a unit short) is caught by ``inl``.
   * - D10
     - A one-hot select over four taps leaves ref floating at count 4.
     - minor
     - The counter saturates at 4 and keeps t4 selected.
     - ``line`` at 1.61 uA reads segment 4; transistor run of the counter through six edges; ``logic_bench``
       (a 6 uA line and five more cmp edges: seg stays 110, sel stays on t4); the planted fault
       ``counter_wraps`` is caught by ``logic_bench``.
   * - D11
     - A tap Thevenin budget of 4 kOhm contradicts the 5 kOhm units.
     - minor
     - Budget of 6 kOhm; units stay 5 kOhm.
     - ``ladder`` bench; ``line`` (precharge settles within the reset).
   * - D12
     - Four equal resistors cannot give taps at 0.6, 0.8, 1.0 and 1.2 V between 0.4 and 1.4 V.
     - minor
     - Five equal units; the taps, Vref and 1.4 V rule.
     - ``ladder`` bench prints the taps.
   * - D13
     - rst2's kT/C on inn reaches the output gained about 5 and is outside the specification's estimate.
     - minor
     - ``noise.dr_db`` follows the specification's estimate; ``noise.dr_single_db`` adds the sample that
       rst2 stores on inn (S1).
     - ``noise`` bench prints both.

Review of the changed plan
--------------------------

The first cut ran at every corner on the schematic. Two cases from a further reading (R1, R2) changed the
plan: a hold input with a count that moves one bit a step, and the integrator core drawn as one cell. The
changed plan was then read again against the specification alone (R3 to R7).

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The output and seg are read at 2.900 us while the counter may still step. With a comparator offset of
       +20 mV and 0.854 uA at tt the count goes from 3 to 4 just before the read, so seg reads 4 with the output
       near 1.22 V (+4.5 % of full scale). The first cut's transistor run showed the step from 3 to 4 passing
       through code 000 for about 0.1 ns.
     - serious
     - Input ``hold`` (2.740 us to 3.000 us) stops counting. The count moves one bit a step (000, 001, 011,
       010, 110) and seg carries that code.
     - ``hold_race`` at every corner; ``line`` with hold; ``recovery`` decodes the new code.
   * - R2
     - Three separate layouts of ota, rstnet and cmp leave the inn, pd and out wires between them undrawn,
       unchecked and unextracted, while the rows marked extracted could still pass.
     - serious
     - One cell ``core``, drawn by one Magic script (layout/core.tcl, which sources the three block
       drawings), DRC and LVS clean, its extraction simulated in every channel bench.
     - ``signoff/core.toml`` (drc, lvs, ``coi``); every row of ``signoff/munrangectia.toml`` on the
       extracted core.
   * - R3
     - A synthesised D path with hold in it has a static hazard: in count 1, D0 dips for 50 to 100 ps when
       hold rises, so a cmp edge in the dip stores 000 or 010. Icarus has no gate delays, so no logic bench
       sees it.
     - serious
     - D_i = q_i XOR (step_i AND en), with step_i decoded from the count alone and the and2b, and2 and xor2
       kit cells instantiated and kept: the D of a bit that does not step never moves.
     - ``hold_race``: the counter netlist as transistors, the cmp edge swept in 10 ps steps from 200 ps before
       the hold edge to 200 ps after hold reaches the moving bit's D pin, from each count 0 to 3, at every
       corner. ``flow_setup`` and ``flow_hold`` (flow/run.sh): the routed counter keeps the and2b, and2, xor2
       and delay cells as instantiated (the script fails if one is missing) with no negative slack at the slow
       and fast corners. ``logic_bench`` checks one bit a step and hold in RTL.
   * - R4
     - The out-to-inn capacitance is a gain error before it is INL: the loop holds inn, so Cint looks larger
       by about 2.3 C_oi. 6 fF reads 60 nA linear 3.9 % low.
     - serious
     - C_oi of at most 1 fF, extracted; out is routed over the top of the core, away from inn. The model is
       to take C_oi from the extraction.
     - ``core:coi`` at every corner; the model bench reads C_oi, C0 and the pd node from the extracted core
       at each corner, and ``model_agree`` holds at every corner.
   * - R5
     - If the counter's flip-flops could not be cleared, the bank would start the next line in feedback.
     - fatal if true
     - The counter holds three dfrtp_1 with RESET_B from line (checked on the netlist).
     - ``twoline`` (a line after a count of 4).
   * - R6
     - The planned two-line bench did not saturate, so it passed by construction.
     - minor
     - Four lines in one run: 60 nA linear, 6 uA extended, 2.5 uA linear (rails the OTA and drives pd under
       ground), 60 nA linear again, whose output must lie within 2 mV of the first.
     - ``twoline_repeat`` and ``twoline_segments`` at every corner.
   * - R7
     - hold at 2.740 us stops the recovery bench's third and fourth switches, which then fails by D7's rule;
       the overrun bound left out the comparator offset.
     - minor
     - ``sat`` and ``recovery`` keep hold low. The model implements hold (through the counter RTL), and the
       reconstruction accepts segment n from tap_n - 20 mV to tap_n+1 + 46 mV.
     - ``recovery`` at every corner (four switches); ``model_agree`` 2 % under and over the corner's t4
       threshold (the crossing at hold); ``logic_bench`` (hold stops the count); tests/recon.test (each
       window bound, 0.1 mV inside and outside).

Review of the second-release plan
---------------------------------

The first release was measured whole at every corner on the extracted core. One reading of the plan against
the built design found S1 to S4, and S5 is the cost of its own CI run. A second reading, of the changed plan
against the specification alone, found S6 to S10. S2, S3 and S6 to S8 come with the circuit changes of the
next releases and are not built yet; their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The noise estimate leaves out the sample that rst2 stores on inn when it opens. At ff_hot the reset
       loop leaves 319 uV rms on inn, which reaches out through C_x / Cint = 4.59 as 256 aC against 98 aC of
       read noise and 66 aC of kT C_pd. Read once, the channel reaches 83.4 dB there. The bench also took
       Cint as 200 fF at every corner, 174.7 fF at ff_hot.
     - serious
     - The noise bench measures Cint at its corner and prints dr_single and dr_cds beside the
       specification's estimate, with their terms. dr_single, at least 88 dB at every corner, is a row of
       the project's own. The circuit changes that cut the reset sample and the read noise are not built
       yet, so the row stands in signoff/pending with its figures.
     - ``noise`` (benches/noise.tcl) at every corner: ``dr_ext`` and ``dr_single`` (pending), dr_cds and
       the terms printed beside them; the bench fails when an operating point of its noise deck needs
       a fallback.
   * - S2
     - The bank's pd-side and tap-side precharge switches open on one phase, so the tap-side switch's
       charge lands on the plate that joins pd: C4 joins carrying -86 fC at ff_hot, a 2 % step at t4.
     - serious
     - Precharge in two phases (pd side first, tap side two delay cells later, then act). Not built yet.
     - Not built yet. The model bench prints q1 to q4 at every corner (-72.31, -57.31 and -86.02 fC for C4
       in the first release).
   * - S3
     - rst2's main gate is driven by the pin and its dummy by a local inverter, so the charge on inn
       follows the bench's edge rate.
     - serious
     - rst2 from a local inverter chain, with a reset case at 2 ns pin edges. Not built yet. Until then the
       datasheet bounds the drive of rst1, rst2 and rst3 to the benches' 0.5 ns edges through at most
       200 Ohm.
     - Not built yet.
   * - S4
     - The reset bench averaged the output 58 to 98 ns after the loop closed while the read lag tau_0 is
       43 ns, so the settled level was 0.6 to 0.84 mV more negative than the figure.
     - minor
     - The reset bench reads at least five tau_0 after the loop closes at every corner; the power bench's
       dark line prints the dark output at the read instant.
     - ``reset_err`` at every corner (30 samples, averaged 280 to 320 ns after the loop closes);
       ``dark_out`` at every corner (the power bench's dark line).
   * - S5
     - A clean-clone .ci/run took 9,101 s of CPU alone on 8 cores and 85 minutes held to two cores, against
       CI's 120 minutes, before the second release adds benches.
     - serious
     - At most 5,400 s of CPU for a whole .ci/run, with no row, corner, sample or fault dropped: each
       command bench runs its decks one at a time, each transient lasts as long as its figure needs, with
       its phases as early as the operating point allows, and saves only what it reads.
     - .ci/run prints its own CPU time (user plus system, children included) before the pending list;
       doc/bench_times.md gives each bench's and each fault's ngspice time at every corner from the last
       whole run.
   * - S6
     - A tapered rst2 gate long enough for the loop to suppress its noise still conducts when rst1 opens,
       so pd falls by 1.16 mV per ns of overlap at 1.61 uA.
     - serious
     - A tapered rst2 moves its pin edge earlier by the taper and a margin, with a rstnet row for the gap.
       Not built yet.
     - Not built yet.
   * - S7
     - More load on out during the reset cannot cut the stored noise of a Miller OTA at unity gain without
       losing phase margin.
     - serious
     - Extra Miller capacitance switched in for the reset's last part, that state in the stability bench.
       Not built yet.
     - Not built yet.
   * - S8
     - One delay cell between the precharge phases gives 0.45 ns at ff_hot, the pre_v dummy fills through
       the still-on main switch, and the act switch takes -12 to -17 fC from pd as it closes.
     - minor
     - Two delay cells between the phases, the dummies placed after their main switch's driver. Not built
       yet.
     - Not built yet.
   * - S9
     - A bank fault aimed at a bank-bench ratio row would leave no circuit fault that moves a figure of the
       model.
     - serious
     - bank_c2_unit_short keeps failing inl. Splitting the model bench to make its rerun cheap was weighed
       on the measured times and not taken.
     - The fault in CI at every corner (signoff/munrangectia.toml).
   * - S10
     - Judging a time step by halving it accepts wrong steps: the reset error read -2.7 mV at both 2 ns and
       1 ns where the converged value is 0.0 mV.
     - serious
     - Every changed step limit is judged once, outside CI, against a converged reference at every corner;
       counts and times by the node voltages behind them.
     - doc/bench_times.md: the reference and CI's steps side by side for reset, power, rstnet,
       cmp_offset, cmp, bank and hold_race's D-path run, at every corner.
