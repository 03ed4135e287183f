# Frelto beyond the locked corners

We run the buffer's short benches outside the five locked corners, at the crossings of supply, temperature and passives that the specification's ranges allow, and with mismatch samples at tt. None of this is signed off and CI does not run it. `make crossings` and `make mismatch` rewrite their own sections of this page.

Both sweep configurations include the locked limits (signoff/frelto.limits.toml) and signoff/project.toml, so signoff sim prints its own verdict for every row whose figure a bench prints. The tables quote those row lines as printed, and sweeps/record.py compares no figure with a limit. signoff sim also prints rows at conditions outside their own `at` and `corners`. Those lines are left out, and each table names them and says why. A run that gives no figure, an ngspice error in a run log, or a row line that cannot be read is marked failed, and the make target then exits 1. A missed row is only recorded.

## Design under test

The design is the schematic of the whole buffer (circuits/frelto.spice and the blocks it includes) with its estimated wire loads, simulated by the benches and spice options of the sign-off configuration through sweeps/crossings.toml, and for the crossings also the netlist extracted from the layout, through sweeps/crossings_extracted.toml. Each section gives the commit and the uncommitted changes it ran on.

| File | Wire loads | Total (fF) |
|---|---|---|
| circuits/frelto.spice | 22 | 465 |
| circuits/frelto_abctl.spice | 4 | 34 |
| circuits/frelto_bias.spice | 2 | 18 |
| circuits/frelto_chop.spice | 9 | 53 |
| circuits/frelto_clamp.spice | 3 | 50 |
| circuits/frelto_fc.spice | 12 | 111 |

## Crossings

These corners pair the ends of the supply and temperature ranges in the ways the locked corners do not, and set the passives against the transistors. Where only supply or temperature is crossed, the passives follow the transistors as they do in the locked corners. The runs here are of the schematic, one signoff sim for each bench, corner and mode, so that every row line signoff prints belongs to one corner and mode.

| Corner | Devices | VDD (V) | Temp (C) | Passives |
|---|---|---|---|---|
| ss_3v6_cold | ss | 3.6 | -10 | wcs |
| ff_3v0_hot | ff | 3.0 | 110 | bcs |
| tt_3v0_hot | tt | 3.0 | 110 | typical |
| tt_3v6_hot | tt | 3.6 | 110 | typical |
| ss_bcs_cold | ss | 3.0 | -10 | bcs |
| ss_bcs_hot | ss | 3.0 | 110 | bcs |
| ff_wcs_cold | ff | 3.6 | -10 | wcs |
| ff_wcs_hot | ff | 3.6 | 110 | wcs |

Run at 2026-12-26 14:25 UTC on commit 26019dc with no uncommitted change in circuits/, benches/, layout/, sweeps/, signoff/project.toml or signoff/frelto.limits.toml.

Time in signoff sim, summed over the runs of each bench: settle 132 s, loop 103 s, openloop 440 s.

All 48 runs gave their figures. At the rows' own conditions signoff printed 48 verdicts: 48 met. signoff named the netlist "Schematic of frelto".

### Settling

The 0.25 to 0.65 V step settled to 0.1% into 2 pF, both edges.

```
signoff sim sweeps/crossings.toml settle --corner ss_3v6_cold --at fast=1 -j 1 --out build/sweeps/crossings/schematic/settle/ss_3v6_cold_fast_1
signoff sim sweeps/crossings.toml settle --corner ss_3v6_cold --at fast=0 -j 1 --out build/sweeps/crossings/schematic/settle/ss_3v6_cold_fast_0
signoff sim sweeps/crossings.toml settle --corner ff_3v0_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/settle/ff_3v0_hot_fast_1
signoff sim sweeps/crossings.toml settle --corner ff_3v0_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/settle/ff_3v0_hot_fast_0
signoff sim sweeps/crossings.toml settle --corner tt_3v0_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/settle/tt_3v0_hot_fast_1
signoff sim sweeps/crossings.toml settle --corner tt_3v0_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/settle/tt_3v0_hot_fast_0
signoff sim sweeps/crossings.toml settle --corner tt_3v6_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/settle/tt_3v6_hot_fast_1
signoff sim sweeps/crossings.toml settle --corner tt_3v6_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/settle/tt_3v6_hot_fast_0
signoff sim sweeps/crossings.toml settle --corner ss_bcs_cold --at fast=1 -j 1 --out build/sweeps/crossings/schematic/settle/ss_bcs_cold_fast_1
signoff sim sweeps/crossings.toml settle --corner ss_bcs_cold --at fast=0 -j 1 --out build/sweeps/crossings/schematic/settle/ss_bcs_cold_fast_0
signoff sim sweeps/crossings.toml settle --corner ss_bcs_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/settle/ss_bcs_hot_fast_1
signoff sim sweeps/crossings.toml settle --corner ss_bcs_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/settle/ss_bcs_hot_fast_0
signoff sim sweeps/crossings.toml settle --corner ff_wcs_cold --at fast=1 -j 1 --out build/sweeps/crossings/schematic/settle/ff_wcs_cold_fast_1
signoff sim sweeps/crossings.toml settle --corner ff_wcs_cold --at fast=0 -j 1 --out build/sweeps/crossings/schematic/settle/ff_wcs_cold_fast_0
signoff sim sweeps/crossings.toml settle --corner ff_wcs_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/settle/ff_wcs_hot_fast_1
signoff sim sweeps/crossings.toml settle --corner ff_wcs_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/settle/ff_wcs_hot_fast_0
```

| Corner | Mode | Row | Verdict | Figure | Limit | Values |
|---|---|---|---|---|---|---|
| ss_3v6_cold | fast | settle_fast | met on the schematic | 31.16775 ns | at most 40 | 2 values from 22.594 to 31.168 |
| ss_3v6_cold | slow | settle_slow | met on the schematic | 209.6309 ns | at most 400 | 2 values from 121.22 to 209.63 |
| ff_3v0_hot | fast | settle_fast | met on the schematic | 28.89507 ns | at most 40 | 2 values from 15.061 to 28.895 |
| ff_3v0_hot | slow | settle_slow | met on the schematic | 190.6569 ns | at most 400 | 2 values from 129.02 to 190.66 |
| tt_3v0_hot | fast | settle_fast | met on the schematic | 32.11847 ns | at most 40 | 2 values from 24.353 to 32.118 |
| tt_3v0_hot | slow | settle_slow | met on the schematic | 216.3037 ns | at most 400 | 2 values from 124.21 to 216.3 |
| tt_3v6_hot | fast | settle_fast | met on the schematic | 32.85015 ns | at most 40 | 2 values from 24.672 to 32.85 |
| tt_3v6_hot | slow | settle_slow | met on the schematic | 225.5203 ns | at most 400 | 2 values from 128.29 to 225.52 |
| ss_bcs_cold | fast | settle_fast | met on the schematic | 22.47715 ns | at most 40 | 2 values from 18.459 to 22.477 |
| ss_bcs_cold | slow | settle_slow | met on the schematic | 180.6923 ns | at most 400 | 2 values from 110.16 to 180.69 |
| ss_bcs_hot | fast | settle_fast | met on the schematic | 28.88158 ns | at most 40 | 2 values from 19.885 to 28.882 |
| ss_bcs_hot | slow | settle_slow | met on the schematic | 208.2489 ns | at most 400 | 2 values from 131.14 to 208.25 |
| ff_wcs_cold | fast | settle_fast | met on the schematic | 31.44978 ns | at most 40 | 2 values from 22.738 to 31.45 |
| ff_wcs_cold | slow | settle_slow | met on the schematic | 215.8178 ns | at most 400 | 2 values from 123.24 to 215.82 |
| ff_wcs_hot | fast | settle_fast | met on the schematic | 32.91938 ns | at most 40 | 2 values from 32.083 to 32.919 |
| ff_wcs_hot | slow | settle_slow | met on the schematic | 257.2331 ns | at most 400 | 2 values from 159.82 to 257.23 |

signoff sim also printed these rows outside their own conditions, and they are left out:

- function_tt, in fast mode at every corner and in slow mode at every corner: its own corners are tt only.
- settle_slow, in fast mode at every corner: it holds at fast = 0 only.
- settle_fast, in slow mode at every corner: it holds at fast = 1 only.

### Phase margin

Loop gain by injection at INN at the two input levels (0.25 and 0.65 V). The unity-gain frequency has no row and is quoted as signoff printed it over both levels.

```
signoff sim sweeps/crossings.toml loop --corner ss_3v6_cold --at fast=1 -j 1 --out build/sweeps/crossings/schematic/loop/ss_3v6_cold_fast_1
signoff sim sweeps/crossings.toml loop --corner ss_3v6_cold --at fast=0 -j 1 --out build/sweeps/crossings/schematic/loop/ss_3v6_cold_fast_0
signoff sim sweeps/crossings.toml loop --corner ff_3v0_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/loop/ff_3v0_hot_fast_1
signoff sim sweeps/crossings.toml loop --corner ff_3v0_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/loop/ff_3v0_hot_fast_0
signoff sim sweeps/crossings.toml loop --corner tt_3v0_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/loop/tt_3v0_hot_fast_1
signoff sim sweeps/crossings.toml loop --corner tt_3v0_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/loop/tt_3v0_hot_fast_0
signoff sim sweeps/crossings.toml loop --corner tt_3v6_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/loop/tt_3v6_hot_fast_1
signoff sim sweeps/crossings.toml loop --corner tt_3v6_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/loop/tt_3v6_hot_fast_0
signoff sim sweeps/crossings.toml loop --corner ss_bcs_cold --at fast=1 -j 1 --out build/sweeps/crossings/schematic/loop/ss_bcs_cold_fast_1
signoff sim sweeps/crossings.toml loop --corner ss_bcs_cold --at fast=0 -j 1 --out build/sweeps/crossings/schematic/loop/ss_bcs_cold_fast_0
signoff sim sweeps/crossings.toml loop --corner ss_bcs_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/loop/ss_bcs_hot_fast_1
signoff sim sweeps/crossings.toml loop --corner ss_bcs_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/loop/ss_bcs_hot_fast_0
signoff sim sweeps/crossings.toml loop --corner ff_wcs_cold --at fast=1 -j 1 --out build/sweeps/crossings/schematic/loop/ff_wcs_cold_fast_1
signoff sim sweeps/crossings.toml loop --corner ff_wcs_cold --at fast=0 -j 1 --out build/sweeps/crossings/schematic/loop/ff_wcs_cold_fast_0
signoff sim sweeps/crossings.toml loop --corner ff_wcs_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/loop/ff_wcs_hot_fast_1
signoff sim sweeps/crossings.toml loop --corner ff_wcs_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/loop/ff_wcs_hot_fast_0
```

| Corner | Mode | Row | Verdict | Figure | Limit | Values | Also printed |
|---|---|---|---|---|---|---|---|
| ss_3v6_cold | fast | phase_margin | met on the schematic | 78.7162 deg | at least 55 | 2 values from 78.716 to 79.609 | ugf_mhz=54.199..55.434 |
| ss_3v6_cold | slow | phase_margin | met on the schematic | 76.6332 deg | at least 55 | 2 values from 76.633 to 77.676 | ugf_mhz=10.129..10.184 |
| ff_3v0_hot | fast | phase_margin | met on the schematic | 70.383 deg | at least 55 | 2 values from 70.383 to 70.844 | ugf_mhz=47.433..49.164 |
| ff_3v0_hot | slow | phase_margin | met on the schematic | 70.1996 deg | at least 55 | 2 values from 70.2 to 71.059 | ugf_mhz=8.3687..8.4491 |
| tt_3v0_hot | fast | phase_margin | met on the schematic | 76.9517 deg | at least 55 | 2 values from 76.952 to 77.542 | ugf_mhz=45.561..47.352 |
| tt_3v0_hot | slow | phase_margin | met on the schematic | 74.544 deg | at least 55 | 2 values from 74.544 to 75.398 | ugf_mhz=7.6877..7.7585 |
| tt_3v6_hot | fast | phase_margin | met on the schematic | 77.925 deg | at least 55 | 2 values from 77.925 to 78.524 | ugf_mhz=45.687..47.65 |
| tt_3v6_hot | slow | phase_margin | met on the schematic | 75.8747 deg | at least 55 | 2 values from 75.875 to 76.681 | ugf_mhz=7.7161..7.7911 |
| ss_bcs_cold | fast | phase_margin | met on the schematic | 64.1108 deg | at least 55 | 2 values from 64.111 to 64.944 | ugf_mhz=57.171..58.134 |
| ss_bcs_cold | slow | phase_margin | met on the schematic | 64.7166 deg | at least 55 | 2 values from 64.717 to 65.904 | ugf_mhz=11.623..11.676 |
| ss_bcs_hot | fast | phase_margin | met on the schematic | 69.709 deg | at least 55 | 2 values from 69.709 to 70.172 | ugf_mhz=45.971..47.523 |
| ss_bcs_hot | slow | phase_margin | met on the schematic | 69.0617 deg | at least 55 | 2 values from 69.062 to 69.908 | ugf_mhz=8.2236..8.2937 |
| ff_wcs_cold | fast | phase_margin | met on the schematic | 79.6766 deg | at least 55 | 2 values from 79.677 to 80.556 | ugf_mhz=56.87..58.266 |
| ff_wcs_cold | slow | phase_margin | met on the schematic | 78.21 deg | at least 55 | 2 values from 78.21 to 79.264 | ugf_mhz=10.402..10.463 |
| ff_wcs_hot | fast | phase_margin | met on the schematic | 84.41142 deg | at least 55 | 2 values from 84.411 to 85.037 | ugf_mhz=46.555..48.996 |
| ff_wcs_hot | slow | phase_margin | met on the schematic | 80.85569 deg | at least 55 | 2 values from 80.856 to 81.674 | ugf_mhz=7.28..7.3571 |

### Open-loop gain

Gain over the DC servo grid of three input levels (0.25, 0.45 and 0.65 V) and three output levels (0.2 V, VDD/2 and VDD - 0.3 V).

```
signoff sim sweeps/crossings.toml openloop --corner ss_3v6_cold --at fast=1 -j 1 --out build/sweeps/crossings/schematic/openloop/ss_3v6_cold_fast_1
signoff sim sweeps/crossings.toml openloop --corner ss_3v6_cold --at fast=0 -j 1 --out build/sweeps/crossings/schematic/openloop/ss_3v6_cold_fast_0
signoff sim sweeps/crossings.toml openloop --corner ff_3v0_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/openloop/ff_3v0_hot_fast_1
signoff sim sweeps/crossings.toml openloop --corner ff_3v0_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/openloop/ff_3v0_hot_fast_0
signoff sim sweeps/crossings.toml openloop --corner tt_3v0_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/openloop/tt_3v0_hot_fast_1
signoff sim sweeps/crossings.toml openloop --corner tt_3v0_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/openloop/tt_3v0_hot_fast_0
signoff sim sweeps/crossings.toml openloop --corner tt_3v6_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/openloop/tt_3v6_hot_fast_1
signoff sim sweeps/crossings.toml openloop --corner tt_3v6_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/openloop/tt_3v6_hot_fast_0
signoff sim sweeps/crossings.toml openloop --corner ss_bcs_cold --at fast=1 -j 1 --out build/sweeps/crossings/schematic/openloop/ss_bcs_cold_fast_1
signoff sim sweeps/crossings.toml openloop --corner ss_bcs_cold --at fast=0 -j 1 --out build/sweeps/crossings/schematic/openloop/ss_bcs_cold_fast_0
signoff sim sweeps/crossings.toml openloop --corner ss_bcs_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/openloop/ss_bcs_hot_fast_1
signoff sim sweeps/crossings.toml openloop --corner ss_bcs_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/openloop/ss_bcs_hot_fast_0
signoff sim sweeps/crossings.toml openloop --corner ff_wcs_cold --at fast=1 -j 1 --out build/sweeps/crossings/schematic/openloop/ff_wcs_cold_fast_1
signoff sim sweeps/crossings.toml openloop --corner ff_wcs_cold --at fast=0 -j 1 --out build/sweeps/crossings/schematic/openloop/ff_wcs_cold_fast_0
signoff sim sweeps/crossings.toml openloop --corner ff_wcs_hot --at fast=1 -j 1 --out build/sweeps/crossings/schematic/openloop/ff_wcs_hot_fast_1
signoff sim sweeps/crossings.toml openloop --corner ff_wcs_hot --at fast=0 -j 1 --out build/sweeps/crossings/schematic/openloop/ff_wcs_hot_fast_0
```

| Corner | Mode | Row | Verdict | Figure | Limit | Values |
|---|---|---|---|---|---|---|
| ss_3v6_cold | fast | gain | met on the schematic | 91.78068 dB | at least 60 | 12 values from 91.781 to 100.23 |
| ss_3v6_cold | slow | gain | met on the schematic | 101.5005 dB | at least 60 | 12 values from 101.5 to 108.76 |
| ff_3v0_hot | fast | gain | met on the schematic | 85.39319 dB | at least 60 | 12 values from 85.393 to 97.31 |
| ff_3v0_hot | slow | gain | met on the schematic | 96.28406 dB | at least 60 | 12 values from 96.284 to 102.85 |
| tt_3v0_hot | fast | gain | met on the schematic | 86.52852 dB | at least 60 | 12 values from 86.529 to 98.324 |
| tt_3v0_hot | slow | gain | met on the schematic | 97.47106 dB | at least 60 | 12 values from 97.471 to 103.96 |
| tt_3v6_hot | fast | gain | met on the schematic | 86.54407 dB | at least 60 | 12 values from 86.544 to 99.329 |
| tt_3v6_hot | slow | gain | met on the schematic | 97.9761 dB | at least 60 | 12 values from 97.976 to 105.27 |
| ss_bcs_cold | fast | gain | met on the schematic | 91.51863 dB | at least 60 | 12 values from 91.519 to 98.933 |
| ss_bcs_cold | slow | gain | met on the schematic | 100.9832 dB | at least 60 | 12 values from 100.98 to 106.98 |
| ss_bcs_hot | fast | gain | met on the schematic | 87.2419 dB | at least 60 | 12 values from 87.242 to 98.948 |
| ss_bcs_hot | slow | gain | met on the schematic | 98.07213 dB | at least 60 | 12 values from 98.072 to 104.52 |
| ff_wcs_cold | fast | gain | met on the schematic | 91.58632 dB | at least 60 | 12 values from 91.586 to 100.21 |
| ff_wcs_cold | slow | gain | met on the schematic | 101.9256 dB | at least 60 | 12 values from 101.93 to 109.21 |
| ff_wcs_hot | fast | gain | met on the schematic | 85.43809 dB | at least 60 | 12 values from 85.438 to 98.36 |
| ff_wcs_hot | slow | gain | met on the schematic | 97.09679 dB | at least 60 | 12 values from 97.097 to 104.45 |

## Crossings on the extracted core

The same corners and benches on the netlist extracted from the layout (sweeps/crossings_extracted.toml), run in the same make crossings as the schematic's.

Run at 2026-12-26 14:25 UTC on commit 26019dc with no uncommitted change in circuits/, benches/, layout/, sweeps/, signoff/project.toml or signoff/frelto.limits.toml.

Time in signoff sim, summed over the runs of each bench: settle 2334 s, loop 887 s, openloop 3307 s.

All 48 runs gave their figures. At the rows' own conditions signoff printed 48 verdicts: 48 met. signoff named the netlist "Configured netlists".

### Settling

The 0.25 to 0.65 V step settled to 0.1% into 2 pF, both edges.

```
signoff sim sweeps/crossings_extracted.toml settle --corner ss_3v6_cold --at fast=1 -j 1 --out build/sweeps/crossings/extracted/settle/ss_3v6_cold_fast_1
signoff sim sweeps/crossings_extracted.toml settle --corner ss_3v6_cold --at fast=0 -j 1 --out build/sweeps/crossings/extracted/settle/ss_3v6_cold_fast_0
signoff sim sweeps/crossings_extracted.toml settle --corner ff_3v0_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/settle/ff_3v0_hot_fast_1
signoff sim sweeps/crossings_extracted.toml settle --corner ff_3v0_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/settle/ff_3v0_hot_fast_0
signoff sim sweeps/crossings_extracted.toml settle --corner tt_3v0_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/settle/tt_3v0_hot_fast_1
signoff sim sweeps/crossings_extracted.toml settle --corner tt_3v0_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/settle/tt_3v0_hot_fast_0
signoff sim sweeps/crossings_extracted.toml settle --corner tt_3v6_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/settle/tt_3v6_hot_fast_1
signoff sim sweeps/crossings_extracted.toml settle --corner tt_3v6_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/settle/tt_3v6_hot_fast_0
signoff sim sweeps/crossings_extracted.toml settle --corner ss_bcs_cold --at fast=1 -j 1 --out build/sweeps/crossings/extracted/settle/ss_bcs_cold_fast_1
signoff sim sweeps/crossings_extracted.toml settle --corner ss_bcs_cold --at fast=0 -j 1 --out build/sweeps/crossings/extracted/settle/ss_bcs_cold_fast_0
signoff sim sweeps/crossings_extracted.toml settle --corner ss_bcs_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/settle/ss_bcs_hot_fast_1
signoff sim sweeps/crossings_extracted.toml settle --corner ss_bcs_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/settle/ss_bcs_hot_fast_0
signoff sim sweeps/crossings_extracted.toml settle --corner ff_wcs_cold --at fast=1 -j 1 --out build/sweeps/crossings/extracted/settle/ff_wcs_cold_fast_1
signoff sim sweeps/crossings_extracted.toml settle --corner ff_wcs_cold --at fast=0 -j 1 --out build/sweeps/crossings/extracted/settle/ff_wcs_cold_fast_0
signoff sim sweeps/crossings_extracted.toml settle --corner ff_wcs_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/settle/ff_wcs_hot_fast_1
signoff sim sweeps/crossings_extracted.toml settle --corner ff_wcs_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/settle/ff_wcs_hot_fast_0
```

| Corner | Mode | Row | Verdict | Figure | Limit | Values |
|---|---|---|---|---|---|---|
| ss_3v6_cold | fast | settle_fast | met | 30.95101 ns | at most 40 | 2 values from 22.618 to 30.951 |
| ss_3v6_cold | slow | settle_slow | met | 209.2931 ns | at most 400 | 2 values from 118.13 to 209.29 |
| ff_3v0_hot | fast | settle_fast | met | 29.73388 ns | at most 40 | 2 values from 17.131 to 29.734 |
| ff_3v0_hot | slow | settle_slow | met | 210.5529 ns | at most 400 | 2 values from 126 to 210.55 |
| tt_3v0_hot | fast | settle_fast | met | 31.66659 ns | at most 40 | 2 values from 24.53 to 31.667 |
| tt_3v0_hot | slow | settle_slow | met | 214.1298 ns | at most 400 | 2 values from 120.07 to 214.13 |
| tt_3v6_hot | fast | settle_fast | met | 32.37067 ns | at most 40 | 2 values from 24.843 to 32.371 |
| tt_3v6_hot | slow | settle_slow | met | 223.8259 ns | at most 400 | 2 values from 124.57 to 223.83 |
| ss_bcs_cold | fast | settle_fast | met | 24.68081 ns | at most 40 | 2 values from 17.509 to 24.681 |
| ss_bcs_cold | slow | settle_slow | met | 180.707 ns | at most 400 | 2 values from 107.83 to 180.71 |
| ss_bcs_hot | fast | settle_fast | met | 29.49309 ns | at most 40 | 2 values from 14.498 to 29.493 |
| ss_bcs_hot | slow | settle_slow | met | 213.7786 ns | at most 400 | 2 values from 129.2 to 213.78 |
| ff_wcs_cold | fast | settle_fast | met | 31.14633 ns | at most 40 | 2 values from 23.037 to 31.146 |
| ff_wcs_cold | slow | settle_slow | met | 216.1541 ns | at most 400 | 2 values from 121.69 to 216.15 |
| ff_wcs_hot | fast | settle_fast | met | 32.3958 ns | at most 40 | 2 values from 30.951 to 32.396 |
| ff_wcs_hot | slow | settle_slow | met | 257.5242 ns | at most 400 | 2 values from 157.95 to 257.52 |

signoff sim also printed these rows outside their own conditions, and they are left out:

- function_tt, in fast mode at every corner and in slow mode at every corner: its own corners are tt only.
- settle_slow, in fast mode at every corner: it holds at fast = 0 only.
- settle_fast, in slow mode at every corner: it holds at fast = 1 only.

### Phase margin

Loop gain by injection at INN at the two input levels (0.25 and 0.65 V). The unity-gain frequency has no row and is quoted as signoff printed it over both levels.

```
signoff sim sweeps/crossings_extracted.toml loop --corner ss_3v6_cold --at fast=1 -j 1 --out build/sweeps/crossings/extracted/loop/ss_3v6_cold_fast_1
signoff sim sweeps/crossings_extracted.toml loop --corner ss_3v6_cold --at fast=0 -j 1 --out build/sweeps/crossings/extracted/loop/ss_3v6_cold_fast_0
signoff sim sweeps/crossings_extracted.toml loop --corner ff_3v0_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/loop/ff_3v0_hot_fast_1
signoff sim sweeps/crossings_extracted.toml loop --corner ff_3v0_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/loop/ff_3v0_hot_fast_0
signoff sim sweeps/crossings_extracted.toml loop --corner tt_3v0_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/loop/tt_3v0_hot_fast_1
signoff sim sweeps/crossings_extracted.toml loop --corner tt_3v0_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/loop/tt_3v0_hot_fast_0
signoff sim sweeps/crossings_extracted.toml loop --corner tt_3v6_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/loop/tt_3v6_hot_fast_1
signoff sim sweeps/crossings_extracted.toml loop --corner tt_3v6_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/loop/tt_3v6_hot_fast_0
signoff sim sweeps/crossings_extracted.toml loop --corner ss_bcs_cold --at fast=1 -j 1 --out build/sweeps/crossings/extracted/loop/ss_bcs_cold_fast_1
signoff sim sweeps/crossings_extracted.toml loop --corner ss_bcs_cold --at fast=0 -j 1 --out build/sweeps/crossings/extracted/loop/ss_bcs_cold_fast_0
signoff sim sweeps/crossings_extracted.toml loop --corner ss_bcs_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/loop/ss_bcs_hot_fast_1
signoff sim sweeps/crossings_extracted.toml loop --corner ss_bcs_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/loop/ss_bcs_hot_fast_0
signoff sim sweeps/crossings_extracted.toml loop --corner ff_wcs_cold --at fast=1 -j 1 --out build/sweeps/crossings/extracted/loop/ff_wcs_cold_fast_1
signoff sim sweeps/crossings_extracted.toml loop --corner ff_wcs_cold --at fast=0 -j 1 --out build/sweeps/crossings/extracted/loop/ff_wcs_cold_fast_0
signoff sim sweeps/crossings_extracted.toml loop --corner ff_wcs_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/loop/ff_wcs_hot_fast_1
signoff sim sweeps/crossings_extracted.toml loop --corner ff_wcs_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/loop/ff_wcs_hot_fast_0
```

| Corner | Mode | Row | Verdict | Figure | Limit | Values | Also printed |
|---|---|---|---|---|---|---|---|
| ss_3v6_cold | fast | phase_margin | met | 77.3523 deg | at least 55 | 2 values from 77.352 to 78.281 | ugf_mhz=54.992..56.296 |
| ss_3v6_cold | slow | phase_margin | met | 75.0715 deg | at least 55 | 2 values from 75.072 to 76.2 | ugf_mhz=10.15..10.209 |
| ff_3v0_hot | fast | phase_margin | met | 68.9336 deg | at least 55 | 2 values from 68.934 to 69.381 | ugf_mhz=48.322..50.127 |
| ff_3v0_hot | slow | phase_margin | met | 68.6039 deg | at least 55 | 2 values from 68.604 to 69.525 | ugf_mhz=8.4034..8.4893 |
| tt_3v0_hot | fast | phase_margin | met | 75.4068 deg | at least 55 | 2 values from 75.407 to 75.95 | ugf_mhz=46.307..48.224 |
| tt_3v0_hot | slow | phase_margin | met | 72.9409 deg | at least 55 | 2 values from 72.941 to 73.857 | ugf_mhz=7.7061..7.7801 |
| tt_3v6_hot | fast | phase_margin | met | 76.4385 deg | at least 55 | 2 values from 76.439 to 76.986 | ugf_mhz=46.452..48.54 |
| tt_3v6_hot | slow | phase_margin | met | 74.3106 deg | at least 55 | 2 values from 74.311 to 75.175 | ugf_mhz=7.7361..7.8138 |
| ss_bcs_cold | fast | phase_margin | met | 62.2056 deg | at least 55 | 2 values from 62.206 to 63.077 | ugf_mhz=57.672..58.696 |
| ss_bcs_cold | slow | phase_margin | met | 62.5409 deg | at least 55 | 2 values from 62.541 to 63.833 | ugf_mhz=11.613..11.673 |
| ss_bcs_hot | fast | phase_margin | met | 67.6232 deg | at least 55 | 2 values from 67.623 to 68.056 | ugf_mhz=46.345..47.977 |
| ss_bcs_hot | slow | phase_margin | met | 66.9138 deg | at least 55 | 2 values from 66.914 to 67.827 | ugf_mhz=8.212..8.2862 |
| ff_wcs_cold | fast | phase_margin | met | 78.9368 deg | at least 55 | 2 values from 78.937 to 79.847 | ugf_mhz=58.347..59.843 |
| ff_wcs_cold | slow | phase_margin | met | 77.1945 deg | at least 55 | 2 values from 77.195 to 78.328 | ugf_mhz=10.474..10.539 |
| ff_wcs_hot | fast | phase_margin | met | 83.34796 deg | at least 55 | 2 values from 83.348 to 83.885 | ugf_mhz=47.846..50.482 |
| ff_wcs_hot | slow | phase_margin | met | 79.778 deg | at least 55 | 2 values from 79.778 to 80.648 | ugf_mhz=7.3215..7.4009 |

### Open-loop gain

Gain over the DC servo grid of three input levels (0.25, 0.45 and 0.65 V) and three output levels (0.2 V, VDD/2 and VDD - 0.3 V).

```
signoff sim sweeps/crossings_extracted.toml openloop --corner ss_3v6_cold --at fast=1 -j 1 --out build/sweeps/crossings/extracted/openloop/ss_3v6_cold_fast_1
signoff sim sweeps/crossings_extracted.toml openloop --corner ss_3v6_cold --at fast=0 -j 1 --out build/sweeps/crossings/extracted/openloop/ss_3v6_cold_fast_0
signoff sim sweeps/crossings_extracted.toml openloop --corner ff_3v0_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/openloop/ff_3v0_hot_fast_1
signoff sim sweeps/crossings_extracted.toml openloop --corner ff_3v0_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/openloop/ff_3v0_hot_fast_0
signoff sim sweeps/crossings_extracted.toml openloop --corner tt_3v0_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/openloop/tt_3v0_hot_fast_1
signoff sim sweeps/crossings_extracted.toml openloop --corner tt_3v0_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/openloop/tt_3v0_hot_fast_0
signoff sim sweeps/crossings_extracted.toml openloop --corner tt_3v6_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/openloop/tt_3v6_hot_fast_1
signoff sim sweeps/crossings_extracted.toml openloop --corner tt_3v6_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/openloop/tt_3v6_hot_fast_0
signoff sim sweeps/crossings_extracted.toml openloop --corner ss_bcs_cold --at fast=1 -j 1 --out build/sweeps/crossings/extracted/openloop/ss_bcs_cold_fast_1
signoff sim sweeps/crossings_extracted.toml openloop --corner ss_bcs_cold --at fast=0 -j 1 --out build/sweeps/crossings/extracted/openloop/ss_bcs_cold_fast_0
signoff sim sweeps/crossings_extracted.toml openloop --corner ss_bcs_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/openloop/ss_bcs_hot_fast_1
signoff sim sweeps/crossings_extracted.toml openloop --corner ss_bcs_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/openloop/ss_bcs_hot_fast_0
signoff sim sweeps/crossings_extracted.toml openloop --corner ff_wcs_cold --at fast=1 -j 1 --out build/sweeps/crossings/extracted/openloop/ff_wcs_cold_fast_1
signoff sim sweeps/crossings_extracted.toml openloop --corner ff_wcs_cold --at fast=0 -j 1 --out build/sweeps/crossings/extracted/openloop/ff_wcs_cold_fast_0
signoff sim sweeps/crossings_extracted.toml openloop --corner ff_wcs_hot --at fast=1 -j 1 --out build/sweeps/crossings/extracted/openloop/ff_wcs_hot_fast_1
signoff sim sweeps/crossings_extracted.toml openloop --corner ff_wcs_hot --at fast=0 -j 1 --out build/sweeps/crossings/extracted/openloop/ff_wcs_hot_fast_0
```

| Corner | Mode | Row | Verdict | Figure | Limit | Values |
|---|---|---|---|---|---|---|
| ss_3v6_cold | fast | gain | met | 91.80712 dB | at least 60 | 12 values from 91.807 to 100.23 |
| ss_3v6_cold | slow | gain | met | 101.5062 dB | at least 60 | 12 values from 101.51 to 108.9 |
| ff_3v0_hot | fast | gain | met | 85.39418 dB | at least 60 | 12 values from 85.394 to 97.309 |
| ff_3v0_hot | slow | gain | met | 96.27823 dB | at least 60 | 12 values from 96.278 to 102.83 |
| tt_3v0_hot | fast | gain | met | 86.52943 dB | at least 60 | 12 values from 86.529 to 98.323 |
| tt_3v0_hot | slow | gain | met | 97.46361 dB | at least 60 | 12 values from 97.464 to 103.95 |
| tt_3v6_hot | fast | gain | met | 86.56348 dB | at least 60 | 12 values from 86.563 to 99.328 |
| tt_3v6_hot | slow | gain | met | 97.97615 dB | at least 60 | 12 values from 97.976 to 105.26 |
| ss_bcs_cold | fast | gain | met | 91.52068 dB | at least 60 | 12 values from 91.521 to 98.933 |
| ss_bcs_cold | slow | gain | met | 100.981 dB | at least 60 | 12 values from 100.98 to 107.01 |
| ss_bcs_hot | fast | gain | met | 87.24278 dB | at least 60 | 12 values from 87.243 to 98.947 |
| ss_bcs_hot | slow | gain | met | 98.06443 dB | at least 60 | 12 values from 98.064 to 104.51 |
| ff_wcs_cold | fast | gain | met | 91.61337 dB | at least 60 | 12 values from 91.613 to 100.21 |
| ff_wcs_cold | slow | gain | met | 101.9319 dB | at least 60 | 12 values from 101.93 to 109.38 |
| ff_wcs_hot | fast | gain | met | 85.45754 dB | at least 60 | 12 values from 85.458 to 98.358 |
| ff_wcs_hot | slow | gain | met | 97.10114 dB | at least 60 | 12 values from 97.101 to 104.44 |

## Mismatch at tt

The runs are at tt (3.3 V, 27 C). Sample n draws the kit's mismatch with seed n, so the first 30 are those of the offset row in CI. A sample that fails fails its whole row.

Run at 2026-12-25 18:18 UTC on commit 9d7d52d with no uncommitted change in circuits/, benches/ or layout/.

Wall time: offset 299 s, settle 72 s.

These figures were made on commit 9d7d52d and written here by sweeps/record.py as it stood at commit 1507f77. That recorder took the mean, sigma and worst sample itself from the run logs and judged them against its own copy of the limits, so the limit and Result columns below are its own and not signoff's. The recorder no longer judges, and the next `make mismatch` rewrites this section with the row verdicts and the figures over the samples that signoff sim prints.

### Offset

Input offset at 0.45 V over 200 samples a mode. The worst is the sample farthest from zero.

```
signoff sim sweeps/crossings.toml offset --corner tt --at fast=1,0 -j 2 --out build/sweeps/mismatch/offset --samples 200
```

| Mode | Samples | Mean (mV) | Sigma (mV) | Worst (mV) | Sigma limit (mV) | Result |
|---|---|---|---|---|---|---|
| fast | 200 | 0.19 | 2.42 | -6.71 | 4 | pass |
| slow | 200 | 0.08 | 2.24 | -5.76 | 4 | pass |

### Fast settling

Worst settling time over 30 samples, each the worse of its two edges.

```
signoff sim sweeps/crossings.toml settle --corner tt --at fast=1 -j 2 --out build/sweeps/mismatch/settle --samples 30
```

| Mode | Samples | Worst settling (ns) | Limit (ns) | Result |
|---|---|---|---|---|
| fast | 30 | 26.2 | 40 | pass |
