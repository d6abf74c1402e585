# Stability: attempts

The row `stability` (OTA phase margin, worst of the reset loop and the integrating loops with one and with all capacitors, at least 60 degrees) missed at ff_hot on the first cut. Each attempt below was run with benches/stability.sp through `signoff sim signoff/munrangectia.toml stability` on the schematic, and gives pm_deg at tt / ss_cold / ff_hot. Nulling resistors are res_high_po of W = 0.69 um, Miller capacitors cap_mim_m3_1 of W x L.

| attempt | change | pm_deg | note |
|---|---|---|---|
| 1 | first cut: both 17 x 17 um, nulling 0.69 x 34 um | 61.0 / 71.8 / 59.3 | missed at ff_hot |
| 2 | both nulling resistors 42, 50, 60 um | 47.8 / 63.5 / 48.3 at 42 um | the zero falls below the crossover |
| 3 | both nulling resistors 30, 26, 22 um | 64.8 / 72.0 / 61.9 at 30 um | ff_hot stops near 62; ss_cold bandwidth falls |
| 4 | output idle current x 1.4 | 61.8 / 74.2 / 60.8 | 106 uA at tt, 171 uA at ff_hot |
| 5 | idle x 1.4, nulling 28 um | 68.2 / 77.0 / 64.2 | same current cost |
| 6 | both capacitors 18 x 18 um | 64.6 / 76.6 / 63.1 | GBW at ss_cold 24.1 MHz |
| 7 | 18 x 18 um, idle x 1.2 | 64.8 / 77.8 / 63.7 | 101 uA at tt |
| 8 | 18 x 18 um, nulling 32 um | 67.4 / 77.2 / 65.1 | GBW at ss_cold 22.3 MHz |
| 9 | NMOS-gate branch 24 x 24 um with 41 um | 66.3 / 78.7 / 68.5 | recovery 54 / 64 / 49 ns (doublet) |
| 10 | NMOS-gate branch 21 x 21 um with 40 um, PMOS-gate branch 16 x 16 um with 32 um | 65.3 / 74.3 / 66.6 | kept: met at every corner |

The row is met with attempt 10.
