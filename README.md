# munrangectia

munrangectia is a column readout channel for the line-scan image sensor of an industrial inspection chip on
SKY130. A capacitive transimpedance amplifier integrates the photodiode current for 2 us and hands on the output
voltage and a 3-bit segment code. In the linear range it integrates on Cint (200 fF) alone. In the extended
range a comparator watches the output and, at each tap of a reference ladder, switches the next precharged bank
capacitor into feedback, so that the response is a five-segment polyline of slope ratio 3 whose breakpoints hold by
charge conservation. The target is 88 dB of dynamic range at 1.62 to 1.98 V and -40 to 85 C.

```
 Iph + 0.5 pF                       +---------------- bank: Cint pd-cr, C1..C4 (0.4/1.2/3.6/10.8 pF) ----+
   |                                 |        each precharged between vrefc and its tap t_k             |
   pd ---+--- C0 0.6 pF --- inn --[ota -]                                                               |
         |                  |       [ota +]-- vref 0.4 V                                                |
   rst1 to vref        rst2 to out    |                                                                 |
                                      +--------------------------- out ----------------------------------+---> V_out
         core: ota, rstnet, cmp (drawn)                            |
                                                                   +--> cmp(+)
   vrefc -- ladder (5 x res_high_po) -- vtop 1.4 V                 |
            taps t1..t4 (0.6/0.8/1.0/1.2 V) -- 4:1 mux -- ref ------> cmp(-) --> seg_counter --> seg[2:0]
                                                                                  |  (clock: cmp, clear: line,
                                                                                  |   stop: hold)
                                                                                  +--> pre/act (bank), sel (mux)
```

| block | file | what it is |
|---|---|---|
| `ota` | xschem/ota.sch, layout/ota.tcl | folded-cascode, class-AB output, Miller-compensated; pfet_01v8_lvt pair; constant-gm bias with start-up, exports nbias |
| `rstnet` | xschem/rstnet.sch, layout/rstnet.tcl | rst1 with half-size dummy, C0 (3 MIM units), rst2 as one lvt nfet with a half-size dummy, break-before-make SPDT for cr |
| `cmp` | xschem/cmp.sch, layout/cmp.tcl | continuous-time comparator, complementary lvt input pairs, common-source stage and inverter |
| `core` | xschem/core.sch, layout/core.tcl | ota, rstnet and cmp with the nets between them, drawn and extracted as one cell |
| `bank` | xschem/bank.sch | 81 cap_mim_m3_1 units of 9.85 x 9.85 um; four lvt transmission gates per capacitor, scaled with it |
| `ladder` | xschem/ladder.sch | five res_high_po units of 5 kOhm, lvt 4:1 multiplexer |
| `seg_counter` | rtl/seg_counter.sv | count 0 to 4 in the code 000, 001, 011, 010, 110 on cmp edges while range is high and hold low; cleared by line; break-before-make NOR pairs with kit delay cells; synthesised to sky130_fd_sc_hd and simulated as transistors |
| `channel` | spice/channel.spice | the channel over the core, the bank, the ladder and the counter |

The core is drawn by one Magic script, layout/core.tcl, which sources the three block drawings, places the
blocks (rstnet, ota, cmp from left to right) and wires them by explicit coordinates with the kit's device
generators. inn is a 4 um metal2 strap between C0, rst2 and the pair's gate; out runs up the right gap and over
the top of the core on metal4 to rst2 and the SPDT. The core keeps the OTA output (`drive`) and `out` as two pins
next to each other at its top edge, which the channel joins, so that the loop benches can break the loop there.
doc/core_layout.png shows it (`make plots`).

![core layout](doc/core_layout.png)

## Results

Figures from `signoff run signoff/munrangectia.toml` and `signoff run signoff/core.toml`, as .ci/run called them on
a clean clone of commit 70ded28, read from build/signoff/NAME/spec/values.csv. In every row the integrator core is
its extracted layout (Magic, capacitance only); the bank, the ladder, the counter and the kit cells around it are
schematic, which is why signoff marks mixed runs "schematic". The corners are tt (1.80 V, 27 C), ss_cold (ss,
1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| dr_ext: dynamic range, extended (estimate) | >= 88 dB | 93.5 | 97.0 | 90.3 | met, extracted core |
| dr_ext_stretch | >= 92 dB | 93.5 | 97.0 | 90.3 | stretch, missed at ff_hot |
| isat_ext: saturation current, extended | >= 2.0 uA | 2.43 | 2.78 | 2.12 | met |
| ifs_lin: full scale, linear | 80 to 125 nA | 104.1 | 118.4 | 91.3 | met |
| reset_err: mean -/+ 3 sigma, 30 samples | within +/-8 mV | -3.66 to -1.45 | -2.65 to 0.12 | -5.43 to -3.30 | met |
| recovery: settling after each switch, 0.25 uA | <= 150 ns | 22.3 | 28.9 | 19.7 | met, extracted core |
| inl: reconstructed INL (model) | <= 1.5 % | | | | not built (pending) |
| power: quiescent supply power | <= 0.36 mW | 0.219 | | | met |
| model_agree (model against transistors) | <= 10 mV | | | | not built (pending) |
| function_tt: worst error, nominal polyline | <= 2 % FS | 1.89 | | | met |
| function: wrong segment or output outside it | 0 | 0 | 0 | 0 | met |
| stability: worst phase margin of three loops | >= 60 deg | 64.8 | 70.9 | 67.3 | met |
| startup: bias within 2 % after the supply ramp | <= 10 us | 0.27 | 0.98 | 0.015 | met |
| logic_bench, logic_reset, flow_* | see limits | | | | not built (pending) |

Rows of the project's own, behind the plan's review cases:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| coi: out-to-inn capacitance (core configuration) | <= 1 fF | 0.47 | 0.41 | 0.49 | met |
| hold_race: third codes, cmp edge across hold, from counts 0 to 3 | 0 | 0 | 0 | 0 | met |
| function_mc: the 1.61 uA line, 10 mismatch samples | 0 misses | 0 | | | met |
| twoline_repeat: last line against the first, four lines | <= 2 mV | 0.065 | 0.052 | 0.003 | met |
| twoline_segments: wrong codes in the four lines | 0 | 0 | 0 | 0 | met |
| cmp_offset_t1..t4: mean -/+ 3 sigma, 30 samples (widest tap) | within +/-20 mV | -14.4 to 10.3 | -15.0 to 15.0 | -14.2 to 8.3 | met |
| cmp_delay: comparator delay on 12.5 mV/ns | <= 4 ns | 4.29 | 5.69 | 3.47 | missed (pending) |
| spdt_gap: SPDT break-before-make | >= 0.2 ns | 1.95 | 3.00 | 1.49 | met |
| rst1_ron: reset switch on-resistance | <= 400 Ohm | 188 | 243 | 161 | met |
| bank_ron_c: worst R_on C of the bank switches | <= 5 ns | 1.33 | 4.36 | 0.99 | met |
| bank_unit: MIM unit | 199 to 201 fF | 200.0 | | | met |
| ladder_t1..t4: taps | +/-5 mV | 0.6005 / 0.8002 / 0.9998 / 1.1995 | 0.6004 / 0.8001 / 0.9999 / 1.1996 | 0.6005 / 0.8002 / 0.9998 / 1.1995 | met |

The noise estimate adds rst2's kT/C on inn (design review D13) in
`noise.dr_rst2_db`. At ff_hot the noise bench's operating point converges only through ngspice's transient
fallback, as signoff notes. The core configuration ends SIGNOFF PASS (DRC clean in the kit's KLayout deck and in
Magic's full rules, LVS matched, coi met, its layout fault caught); the channel configuration ends SIGNOFF OPEN.

Rows that are not met, and parts not built yet, are listed in signoff/pending with their reasons. Besides
cmp_delay, that list holds one crossing (phase margin 58.3 degrees at ss, -40 C, 1.62 V with res and cap low) and
one case of the linear range that reads low when the output rails at ff_hot.

## Simulation time

The whole .ci/run took 17 min 55 s of wall clock on 8 cores (the channel's spec check 1063 s of it). Each
bench's ngspice time at tt, ngspice's own total analysis time from `rusage`, is in doc/bench_times.md (generated
by doc/bench_times.sh from the same run). The longest at tt are line_mc (594 s over ten samples), hold_race
(582 s over its four runs), reset (351 s over thirty), line (282 s), twoline (168 s) and noise (164 s). These were
measured with the machine fully loaded by the run itself.

The reset bench starts its reset phases at 0.1 us after the operating point instead of at 0.9 us, and runs
0.2 us in place of 1.0 us. On the schematic core with 30 samples at each corner both decks gave the same
mean -/+ 3 sigma to 0.0001 mV: -0.677 to 0.634 mV at tt, -0.463 to 1.219 mV at ss_cold and -1.466 to 0.069 mV
at ff_hot. On the extracted core at tt, without mismatch and with the two decks run side by side, both read
-2.5857 mV; the old deck took 49.7 s of ngspice time and the new one 10.1 s.

## Set-up on a fresh machine

The project needs the kit (sky130A under `PDK_ROOT`), xschem, ngspice, Yosys with read_slang, OpenROAD, Magic,
Netgen, KLayout, tclsh with tcllib and the sign-off command `signoff`. The CI script installs the Debian packages
it needs (tcl, make, python3) and stops with an error when one of the EDA tools is missing.

    make line     # main job: one line of the channel at tt, printing V_out and seg for each test current
    make test     # the tests that .ci/run calls: builds the netlists and the layout, then runs tests/all.tcl

`make layout` draws the core into build/layout/core.gds. `make crossings` runs each block's shortest bench, the
stability bench and the line bench at the crossings of the specification's ranges (ss at 85 C and 1.62 V; ff at
-40 C and 1.62 V; ss and ff with the opposite res/cap corner) on the extracted core, outside CI, and writes
doc/crossings.md. In its last run (8.5 minutes of wall clock) every line bench read the right segments, the OTA
bench ran at every crossing, and the worst phase margin was 58.3 degrees (listed in signoff/pending).
`make plots` draws doc/core_layout.png from the GDS with KLayout's Python module.

## Sign-off

`signoff` is the project's sign-off tool. `.ci/run` builds everything from source, runs the tests and then
`signoff run` on each configuration in signoff/, and prints signoff/pending. The last line of a run is the
verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Documents

- doc/design_review.rst: the cases that broke the plan, their fixes and the runs that cover them
- doc/failures.md: design failures met on the way, with cause and fix
- doc/attempts/: attempts at rows that stay missed
- doc/crossings.md: results of `make crossings`
- doc/bench_times.md: ngspice time of each bench at tt
