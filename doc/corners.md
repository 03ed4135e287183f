# Frelto beyond the locked corners

We run the buffer's short benches outside the five locked corners, at the crossings of supply, temperature and passives that the specification's ranges allow, and with mismatch samples at tt. None of this is signed off and CI does not run it. `make crossings` and `make mismatch` rewrite their own sections of this page.

Both sweep configurations include the locked limits (signoff/frelto.limits.toml) and signoff/project.toml, so signoff sim prints its own verdict for every row whose figure a bench prints. The tables quote those row lines as printed, and sweeps/record.py compares no figure with a limit. signoff sim also prints rows at conditions outside their own `at` and `corners`. Those lines are left out, and each table names them and says why. A run that gives no figure, an ngspice error in a run log, or a row line that cannot be read is marked failed, and the make target then exits 1. A missed row is only recorded.

## Design under test

The design is the schematic of the whole buffer (circuits/frelto.spice and the blocks it includes) with its estimated wire loads, simulated by the benches and spice options of the sign-off configuration through sweeps/crossings.toml, and for the crossings also the netlist extracted from the layout, through sweeps/crossings_extracted.toml. Each section gives the commit and the uncommitted changes it ran on.

| File | Wire loads | Total (fF) |
|---|---|---|
| circuits/frelto.spice | 17 | 345 |
| circuits/frelto_abctl.spice | 2 | 14 |
| circuits/frelto_bias.spice | 2 | 18 |
| circuits/frelto_clamp.spice | 2 | 25 |
| circuits/frelto_fc.spice | 6 | 63 |

## Crossings

These corners pair the ends of the supply and temperature ranges in the ways the locked corners do not, and set the passives against the transistors. Where only supply or temperature is crossed, the passives follow the transistors as they do in the locked corners. The runs here are of the schematic.

| Corner | Devices | VDD (V) | Temp (C) | Passives |
|---|---|---|---|---|
| ss_3v6_cold | ss | 3.6 | -10 | wcs |
| ff_3v0_hot | ff | 3.0 | 110 | bcs |
| tt_3v0_hot | tt | 3.0 | 110 | typical |
| ss_bcs_cold | ss | 3.0 | -10 | bcs |
| ss_bcs_hot | ss | 3.0 | 110 | bcs |
| ff_wcs_cold | ff | 3.6 | -10 | wcs |
| ff_wcs_hot | ff | 3.6 | 110 | wcs |

Run at 2026-12-25 17:49 UTC on commit 9d7d52d with no uncommitted change in circuits/, benches/ or layout/.

Wall time: settle 35 s, loop 19 s, openloop 77 s, settle_extracted 202 s, loop_extracted 106 s, openloop_extracted 413 s.

These figures were made on commit 9d7d52d and written here by sweeps/record.py as it stood at commit 1507f77. That recorder read each figure from the run logs and judged it against its own copy of the limits, so the Limit and Result columns, the pass words and the least margins below are its own and not signoff's. No row verdict of signoff was recorded for these runs. The recorder no longer judges, and the next `make crossings` rewrites this section with the row verdicts that signoff sim prints.

All 42 runs gave their figures, and that recorder found every figure within its copy of the limits. It picked these least margins:

- Settling: 28.1 ns at ff_wcs_hot in fast mode
- Phase margin: 67.6 deg at ss_bcs_cold in fast mode
- Open-loop gain: 84.4 dB at ff_3v0_hot in fast mode

### Settling

Worst of the rising and falling edge of the 0.25 to 0.65 V step, settled to 0.1% into 2 pF.

```
signoff sim sweeps/crossings.toml settle --corner ss_3v6_cold,ff_3v0_hot,tt_3v0_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --at fast=1,0 -j 2 --out build/sweeps/crossings/settle
```

| Corner | Mode | Settling (ns) | Limit (ns) | Result |
|---|---|---|---|---|
| ss_3v6_cold | fast | 21.7 | 40 | pass |
| ss_3v6_cold | slow | 142.6 | 400 | pass |
| ff_3v0_hot | fast | 18.4 | 40 | pass |
| ff_3v0_hot | slow | 138.5 | 400 | pass |
| tt_3v0_hot | fast | 23.4 | 40 | pass |
| tt_3v0_hot | slow | 153.1 | 400 | pass |
| ss_bcs_cold | fast | 14.9 | 40 | pass |
| ss_bcs_cold | slow | 110.6 | 400 | pass |
| ss_bcs_hot | fast | 18.7 | 40 | pass |
| ss_bcs_hot | slow | 135.7 | 400 | pass |
| ff_wcs_cold | fast | 21.4 | 40 | pass |
| ff_wcs_cold | slow | 146.3 | 400 | pass |
| ff_wcs_hot | fast | 28.1 | 40 | pass |
| ff_wcs_hot | slow | 174.8 | 400 | pass |

### Phase margin

Loop gain by injection at INN, least of the two input levels (0.25 and 0.65 V).

```
signoff sim sweeps/crossings.toml loop --corner ss_3v6_cold,ff_3v0_hot,tt_3v0_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --at fast=1,0 -j 2 --out build/sweeps/crossings/loop
```

| Corner | Mode | Phase margin (deg) | Unity-gain frequency (MHz) | Limit (deg) | Result |
|---|---|---|---|---|---|
| ss_3v6_cold | fast | 80.5 | 60.3 | 55 | pass |
| ss_3v6_cold | slow | 83.1 | 11.7 | 55 | pass |
| ff_3v0_hot | fast | 72.3 | 55.0 | 55 | pass |
| ff_3v0_hot | slow | 76.0 | 9.8 | 55 | pass |
| tt_3v0_hot | fast | 78.6 | 51.0 | 55 | pass |
| tt_3v0_hot | slow | 80.1 | 8.9 | 55 | pass |
| ss_bcs_cold | fast | 67.6 | 67.8 | 55 | pass |
| ss_bcs_cold | slow | 72.4 | 13.8 | 55 | pass |
| ss_bcs_hot | fast | 72.2 | 53.3 | 55 | pass |
| ss_bcs_hot | slow | 75.2 | 9.6 | 55 | pass |
| ff_wcs_cold | fast | 81.0 | 62.9 | 55 | pass |
| ff_wcs_cold | slow | 84.2 | 12.1 | 55 | pass |
| ff_wcs_hot | fast | 85.4 | 49.8 | 55 | pass |
| ff_wcs_hot | slow | 85.7 | 8.4 | 55 | pass |

### Open-loop gain

Least gain over the DC servo grid of three input levels (0.25, 0.45 and 0.65 V) and three output levels (0.2 V, VDD/2 and VDD - 0.3 V).

```
signoff sim sweeps/crossings.toml openloop --corner ss_3v6_cold,ff_3v0_hot,tt_3v0_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --at fast=1,0 -j 2 --out build/sweeps/crossings/openloop
```

| Corner | Mode | Gain (dB) | Limit (dB) | Result |
|---|---|---|---|---|
| ss_3v6_cold | fast | 89.8 | 60 | pass |
| ss_3v6_cold | slow | 104.1 | 60 | pass |
| ff_3v0_hot | fast | 84.4 | 60 | pass |
| ff_3v0_hot | slow | 96.5 | 60 | pass |
| tt_3v0_hot | fast | 85.2 | 60 | pass |
| tt_3v0_hot | slow | 96.9 | 60 | pass |
| ss_bcs_cold | fast | 89.4 | 60 | pass |
| ss_bcs_cold | slow | 99.7 | 60 | pass |
| ss_bcs_hot | fast | 85.7 | 60 | pass |
| ss_bcs_hot | slow | 97.0 | 60 | pass |
| ff_wcs_cold | fast | 90.6 | 60 | pass |
| ff_wcs_cold | slow | 103.8 | 60 | pass |
| ff_wcs_hot | fast | 86.5 | 60 | pass |
| ff_wcs_hot | slow | 91.9 | 60 | pass |

## Crossings on the extracted core

The same corners and benches on the netlist extracted from the layout (sweeps/crossings_extracted.toml), run in the same make crossings as the schematic's.

Run at 2026-12-25 17:49 UTC on commit 9d7d52d with no uncommitted change in circuits/, benches/ or layout/.

Wall time: settle 35 s, loop 19 s, openloop 77 s, settle_extracted 202 s, loop_extracted 106 s, openloop_extracted 413 s.

As in the section above, the figures were judged by the recorder of commit 1507f77 against its own copy of the limits, not by signoff, and the next `make crossings` rewrites this section with signoff's row verdicts. The extracted netlist of these runs is that of the core before its supply rails were drawn (commit e6ef806 added them), so its wiring capacitance differs a little from today's core.

All 42 runs gave their figures, and that recorder found every figure within its copy of the limits. It picked these least margins:

- Settling: 29.2 ns at ff_wcs_hot in fast mode
- Phase margin: 69.2 deg at ss_bcs_cold in fast mode
- Open-loop gain: 84.4 dB at ff_3v0_hot in fast mode

### Settling

Worst of the rising and falling edge of the 0.25 to 0.65 V step, settled to 0.1% into 2 pF.

```
signoff sim sweeps/crossings_extracted.toml settle --corner ss_3v6_cold,ff_3v0_hot,tt_3v0_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --at fast=1,0 -j 2 --out build/sweeps/crossings/settle_extracted
```

| Corner | Mode | Settling (ns) | Limit (ns) | Result |
|---|---|---|---|---|
| ss_3v6_cold | fast | 22.7 | 40 | pass |
| ss_3v6_cold | slow | 131.5 | 400 | pass |
| ff_3v0_hot | fast | 20.0 | 40 | pass |
| ff_3v0_hot | slow | 130.8 | 400 | pass |
| tt_3v0_hot | fast | 24.4 | 40 | pass |
| tt_3v0_hot | slow | 140.7 | 400 | pass |
| ss_bcs_cold | fast | 15.7 | 40 | pass |
| ss_bcs_cold | slow | 104.9 | 400 | pass |
| ss_bcs_hot | fast | 20.2 | 40 | pass |
| ss_bcs_hot | slow | 127.0 | 400 | pass |
| ff_wcs_cold | fast | 22.4 | 40 | pass |
| ff_wcs_cold | slow | 137.4 | 400 | pass |
| ff_wcs_hot | fast | 29.2 | 40 | pass |
| ff_wcs_hot | slow | 160.6 | 400 | pass |

### Phase margin

Loop gain by injection at INN, least of the two input levels (0.25 and 0.65 V).

```
signoff sim sweeps/crossings_extracted.toml loop --corner ss_3v6_cold,ff_3v0_hot,tt_3v0_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --at fast=1,0 -j 2 --out build/sweeps/crossings/loop_extracted
```

| Corner | Mode | Phase margin (deg) | Unity-gain frequency (MHz) | Limit (deg) | Result |
|---|---|---|---|---|---|
| ss_3v6_cold | fast | 82.5 | 61.7 | 55 | pass |
| ss_3v6_cold | slow | 84.1 | 11.9 | 55 | pass |
| ff_3v0_hot | fast | 74.2 | 56.5 | 55 | pass |
| ff_3v0_hot | slow | 77.1 | 9.9 | 55 | pass |
| tt_3v0_hot | fast | 80.4 | 52.3 | 55 | pass |
| tt_3v0_hot | slow | 81.0 | 9.0 | 55 | pass |
| ss_bcs_cold | fast | 69.2 | 69.3 | 55 | pass |
| ss_bcs_cold | slow | 73.2 | 13.9 | 55 | pass |
| ss_bcs_hot | fast | 73.6 | 54.6 | 55 | pass |
| ss_bcs_hot | slow | 75.9 | 9.7 | 55 | pass |
| ff_wcs_cold | fast | 83.5 | 64.7 | 55 | pass |
| ff_wcs_cold | slow | 85.6 | 12.2 | 55 | pass |
| ff_wcs_hot | fast | 87.6 | 51.2 | 55 | pass |
| ff_wcs_hot | slow | 87.0 | 8.5 | 55 | pass |

### Open-loop gain

Least gain over the DC servo grid of three input levels (0.25, 0.45 and 0.65 V) and three output levels (0.2 V, VDD/2 and VDD - 0.3 V).

```
signoff sim sweeps/crossings_extracted.toml openloop --corner ss_3v6_cold,ff_3v0_hot,tt_3v0_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --at fast=1,0 -j 2 --out build/sweeps/crossings/openloop_extracted
```

| Corner | Mode | Gain (dB) | Limit (dB) | Result |
|---|---|---|---|---|
| ss_3v6_cold | fast | 89.8 | 60 | pass |
| ss_3v6_cold | slow | 104.1 | 60 | pass |
| ff_3v0_hot | fast | 84.4 | 60 | pass |
| ff_3v0_hot | slow | 96.5 | 60 | pass |
| tt_3v0_hot | fast | 85.2 | 60 | pass |
| tt_3v0_hot | slow | 96.9 | 60 | pass |
| ss_bcs_cold | fast | 89.4 | 60 | pass |
| ss_bcs_cold | slow | 99.7 | 60 | pass |
| ss_bcs_hot | fast | 85.7 | 60 | pass |
| ss_bcs_hot | slow | 97.0 | 60 | pass |
| ff_wcs_cold | fast | 90.6 | 60 | pass |
| ff_wcs_cold | slow | 104.0 | 60 | pass |
| ff_wcs_hot | fast | 86.5 | 60 | pass |
| ff_wcs_hot | slow | 91.9 | 60 | pass |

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
