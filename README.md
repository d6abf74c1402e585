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

## Model, reconstruction and logic

- model/channel.sv: a real-number SystemVerilog model of the channel, the charge law written once with every
  term from block simulations at the corner, around the real counter RTL (Icarus with the kit's functional cell
  models). benches/model.tcl is its bench (`model`): block simulations give the parameters, Icarus sweeps the
  model from 50 pA to 2.5 uA in both ranges, the reconstruction maps each record back, and six transistor lines
  check it (rows `inl` and `model_agree`).
- recon/recon.tcl: the reconstruction, a Tcl package (`package require recon`): (V_out, seg, range) to
  photocurrent with the nominal or a corner's parameter set, a window per segment, a saturation flag and an
  error for anything else. Its tcltest cases are tests/recon.test with inputs in tests/cases/.
- benches/logic_bench.sv, benches/logic_reset.sv (benches/logic.sh): the counter's self-checking bench around
  the model and its reset test in Icarus.
- flow/: the kit's stock OpenROAD flow (sky130hd) on the counter with its instantiated cells kept, measured at
  the slow and fast corners with a 5 % derate (flow/run.sh, `make flow`; its GDS and DEF stay under build/).

## Results

doc/datasheet.md holds the results table at each corner, each row marked with what it is simulated on (model;
transistors with the core extracted and the bank, the ladder and the counter schematic; the counter's RTL or its
routed netlist), and the run that made it; doc/results.py writes that table from a whole sign-off run. Its
curves (doc/vout_curve.png, doc/inl_curve.png, doc/line_1610n.png) come from doc/plots.py.

Rows that are not met stand in signoff/pending with their reasons: `cmp_delay` (the comparator's delay, over
4 ns at tt and ss_cold on the extracted core, three attempts in doc/attempts/cmp_delay.md) and one crossing
outside sign-off (phase margin 58.3 degrees at ss, -40 C, 1.62 V with res and cap low, three attempts in
doc/attempts/crossing_stability.md). Stretch rows missed: dr_ext_stretch and inl_stretch at ff_hot.

Planted faults ([[fault]] entries, each a patch in tests/faults/ that signoff applies to a copy):
ladder_unit_short (a ladder unit 10 % short, caught by ladder_t1), bank_c2_unit_short (bank capacitor C2 a unit
short, caught by the model's inl), counter_wraps (the count wraps past 4, caught by logic_bench) and, in the core's
configuration, core_inn_strap (inn strap on the wrong level, caught by LVS).

## Simulation time

The last whole .ci/run (commit 6be608c, a clean clone, empty HOME, 8 cores) took 29 min 42 s of wall clock:
the channel's spec check 1390 s and its faults 383 s. The run before it, of commit ece4921 with the model
bench's lines at the plan's full line length, took 23 min 50 s (spec 1142 s, faults 279 s); hold_race, the same in both
commits, read 943 s of ngspice time at tt in the later run against 579 s in the earlier one, so the same work
ran slower on the machine the second time. A third run, of commit 82523e2 (two refactoring commits on top,
with the same figures), took 34 min 18 s (spec 1597 s, faults 445 s), over the 30-minute aim; in it the line
bench read 348 s of ngspice time at tt and the model bench 650, 679 and 622 s at tt, ss_cold and ff_hot, over
its 10 minutes a corner. CI time is not under control on this machine: the same work has read 24 to 34 minutes. Each bench's
ngspice time at tt, ngspice's own total analysis time from `rusage`, is in doc/bench_times.md (generated by
doc/bench_times.sh from that run). The model bench read 570, 567 and 568 s of ngspice time at tt, ss_cold and
ff_hot in that run, summed over its 13 decks; with two corners run side by side on an otherwise idle machine
it read 243 s at tt and 263 s at ff_hot.

## Set-up on a fresh machine

The project needs the kit (sky130A under `PDK_ROOT`), xschem, ngspice, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts (under `FLOW_HOME`, default /opt/orfs/flow), Magic, Netgen, KLayout, Icarus Verilog
(iverilog, vvp), tclsh with tcllib and the sign-off command `signoff`, which the project needs for its checks.
The CI script installs the Debian packages it needs (tcl, make, python3) and stops with an error when one of the
EDA tools is missing. `make plots` also needs Python's matplotlib (`python3 -m pip install matplotlib`).

    make line     # main job: one line of the channel at tt, printing V_out and seg for each test current
    make test     # the tests that .ci/run calls: builds the netlists, the counter and the layout, then runs
                  # tests/all.tcl (the reconstruction's tcltest cases and the settling measurement's)

`make layout` draws the core into build/layout/core.gds. `make crossings` runs each block's shortest bench, the
stability bench and the line bench at the crossings of the specification's ranges (ss at 85 C and 1.62 V; ff at
-40 C and 1.62 V; ss and ff with the opposite res/cap corner) on the extracted core, outside CI, and writes
doc/crossings.md. In its last run (8.5 minutes of wall clock) every line bench read the right segments, the OTA
bench ran at every crossing, and the worst phase margin was 58.3 degrees (listed in signoff/pending).
`make plots` draws doc/core_layout.png from the GDS with KLayout's Python module and the datasheet's curves
(`make datasheet-plots`: the model bench at three corners and the line bench at tt, side by side, then
doc/plots.py). `make flow` runs the counter's OpenROAD flow alone.

## Sign-off

`signoff` is the project's sign-off tool. `.ci/run` builds everything from source, runs the tests and then
`signoff run` on each configuration in signoff/, and prints signoff/pending. The last line of a run is the
verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Documents

- doc/datasheet.md: the channel's datasheet, with the results table and the curves
- doc/design_review.rst: the cases that broke the plan, their fixes and the runs that cover them
- doc/failures.md: design failures met on the way, with cause and fix
- doc/attempts/: attempts at rows that stay missed
- doc/crossings.md: results of `make crossings`
- doc/bench_times.md: ngspice time of each bench at tt
