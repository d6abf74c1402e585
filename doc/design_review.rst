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
     - ``noise.dr_db`` follows the specification's estimate; ``noise.dr_rst2_db`` adds the rst2 term.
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
