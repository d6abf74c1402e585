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

Figures from `signoff run signoff/munrangectia.toml` on the schematic netlists (no block is drawn yet), worst
over each row's corners, read from build/signoff/munrangectia/spec/values.csv. The corners are tt (1.80 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low).

RESULTS_TABLE

Rows that are not met, and parts not built yet, are listed in signoff/pending with their reasons.

## Set-up on a fresh machine

The project needs the kit (sky130A under `PDK_ROOT`), xschem, ngspice, Yosys with read_slang, OpenROAD, tclsh
with tcllib and the sign-off command `signoff`. The CI script installs the Debian packages it needs (tcl, make,
python3) and stops with an error when one of the EDA tools is missing.

    make line     # main job: one line of the channel at tt, printing V_out and seg for each test current
    make test     # the tests that .ci/run calls: builds the netlists, then runs tests/all.tcl

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and
writes doc/crossings.md.

## Sign-off

`signoff` is the project's sign-off tool. `.ci/run` builds everything from source, runs the tests and then
`signoff run` on each configuration in signoff/, and prints signoff/pending. The last line of a run is the
verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Documents

- doc/design_review.rst: the cases that broke the plan, their fixes and the runs that cover them
- doc/failures.md: design failures met on the way, with cause and fix
- doc/attempts/: attempts at rows that stay missed
- doc/crossings.md: results of `make crossings`
