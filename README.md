# munrangectia

munrangectia is a column readout channel for the line-scan image sensor of an industrial inspection chip on
SKY130. A capacitive transimpedance amplifier integrates the photodiode current for 2 us and hands on the output
voltage and a 3-bit segment count. In the linear range it integrates on Cint (200 fF) alone. In the extended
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
                                                                   |
   vrefc -- ladder (5 x res_high_po) -- vtop 1.4 V                 +--> cmp(+)
            taps t1..t4 (0.6/0.8/1.0/1.2 V) -- 4:1 mux -- ref ------> cmp(-) --> seg_counter --> seg[2:0]
                                                                                  |  (clock: cmp, clear: line)
                                                                                  +--> pre/act (bank), sel (mux)
```

| block | file | what it is |
|---|---|---|
| `ota` | xschem/ota.sch | folded-cascode, class-AB output, Miller-compensated; pfet_01v8_lvt pair; constant-gm bias with start-up, exports nbias |
| `rstnet` | xschem/rstnet.sch | rst1 with half-size dummy, C0 (3 MIM units), rst2 lvt transmission gate, break-before-make SPDT for cr |
| `bank` | xschem/bank.sch | 81 cap_mim_m3_1 units of 9.85 x 9.85 um; four lvt transmission gates per capacitor, scaled with it |
| `cmp` | xschem/cmp.sch | continuous-time comparator, complementary lvt input pairs, common-source stage and inverter |
| `ladder` | xschem/ladder.sch | five res_high_po units of 5 kOhm, lvt 4:1 multiplexer |
| `seg_counter` | rtl/seg_counter.sv | 3-bit count saturating at 4, break-before-make NOR pairs with kit delay cells; synthesised to sky130_fd_sc_hd and simulated as transistors |
| `channel` | spice/channel.spice | the channel over the leaf cells and the counter |

## Results

Figures from `signoff run signoff/munrangectia.toml`, as .ci/run calls it on a clean clone, on the schematic
netlists (no block is drawn yet), read from build/signoff/munrangectia/spec/values.csv. The corners are tt
(1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| dr_ext: dynamic range, extended (estimate) | >= 88 dB | 93.5 | 97.1 | 90.2 | met on the schematic; the specification asks for the extracted core, not drawn yet |
| dr_ext_stretch | >= 92 dB | 93.5 | 97.1 | 90.2 | stretch, missed at ff_hot |
| isat_ext: saturation current, extended | >= 2.0 uA | 2.42 | 2.77 | 2.11 | met |
| ifs_lin: full scale, linear | 80 to 125 nA | 102.9 | 117.2 | 90.1 | met |
| reset_err: mean -/+ 3 sigma, 30 samples | within +/-8 mV | -0.68 to 0.65 | -0.47 to 1.23 | -1.45 to 0.09 | met |
| recovery: settling after each switch, 0.25 uA | <= 150 ns | 23.7 | 25.8 | 23.7 | met on the schematic; the specification asks for the extracted core |
| inl: reconstructed INL (model) | <= 1.5 % | | | | not built (pending) |
| power: quiescent supply power | <= 0.36 mW | 0.221 | | | met |
| model_agree (model against transistors) | <= 10 mV | | | | not built (pending) |
| function_tt: worst error, nominal polyline | <= 2 % FS | 1.18 | | | met |
| function: wrong segment or output outside it | 0 | 0 | 0 | 0 | met |
| stability: worst phase margin of three loops | >= 60 deg | 65.3 | 74.3 | 66.6 | met |
| startup: bias within 2 % after the supply ramp | <= 10 us | 0.24 | 0.77 | 0.02 | met |
| logic_bench, logic_reset, flow_* | see limits | | | | not built (pending) |

Rows of the project's own, behind the plan's review cases:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bank_ron_c: worst R_on C of the bank switches | <= 5 ns | 1.33 | 4.36 | 0.99 |
| bank_unit: MIM unit | 199 to 201 fF | 200.0 | | |
| rst1_ron: reset switch on-resistance | <= 400 Ohm | 211 | 265 | 185 |
| spdt_gap: SPDT break-before-make | >= 0.2 ns | 0.94 | 1.46 | 0.73 |
| cmp_delay: comparator delay | <= 4 ns | 3.20 | 3.55 | 2.88 |
| ladder_t1..t4: taps | +/-5 mV | 0.6005 / 0.8002 / 0.9998 / 1.1995 | 0.6004 / 0.8001 / 0.9999 / 1.1996 | 0.6005 / 0.8002 / 0.9998 / 1.1994 |

The line bench at tt reads segments 0, 1, 2, 3 and 4 at 10, 50, 170, 530 nA and 1.61 uA (output 0.498, 0.697,
0.899, 1.102 and 1.300 V) and segment 0 at 60 nA in the linear range (0.988 V). The worst error, 1.18 % of the
linear full scale at 60 nA, is the integrator's lag behind its ramp. The noise estimate adds rst2's kT/C on inn
(design review D13) in `noise.dr_rst2_db`: 92.1, 95.3 and 89.1 dB at tt, ss_cold and ff_hot. At ff_hot the noise
bench's operating point converges only through ngspice's transient fallback; its state was checked in a copy of
the deck (output 0.398 V, nbias 0.81 V, count 0).

Rows that are not met, and parts not built yet, are listed in signoff/pending with their reasons.

## Set-up on a fresh machine

The project needs the kit (sky130A under `PDK_ROOT`), xschem, ngspice, Yosys with read_slang, OpenROAD, tclsh
with tcllib and the sign-off command `signoff`. The CI script installs the Debian packages it needs (tcl, make,
python3) and stops with an error when one of the EDA tools is missing.

    make line     # main job: one line of the channel at tt, printing V_out and seg for each test current
    make test     # the tests that .ci/run calls: builds the netlists, then runs tests/all.tcl

`make crossings` runs each block's shortest bench, the stability bench and the line bench at the crossings of the
specification's ranges (ss at 85 C and 1.62 V; ff at -40 C and 1.62 V; ss and ff with the opposite res/cap corner),
outside CI, and writes doc/crossings.md. In its last run every line bench read the right segments and the worst phase
margin was 61.0 degrees (ss, -40 C, 1.62 V, res and cap low). The OTA block bench found no operating point at ff,
1.98 V, 85 C with res and cap high; that case is listed in signoff/pending.

## Sign-off

`signoff` is the project's sign-off tool. `.ci/run` builds everything from source, runs the tests and then
`signoff run` on each configuration in signoff/, and prints signoff/pending. The last line of a run is the
verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Documents

- doc/design_review.rst: the cases that broke the plan, their fixes and the runs that cover them
- doc/failures.md: design failures met on the way, with cause and fix
- doc/attempts/: attempts at rows that stay missed
- doc/crossings.md: results of `make crossings`
