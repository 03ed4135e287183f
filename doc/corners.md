# Frelto beyond the locked corners

We run the buffer's short benches outside the five locked corners, at the crossings of supply, temperature and passives that the specification's ranges allow, and with mismatch samples at tt. None of this is signed off and CI does not run it. `make crossings` and `make mismatch` rewrite their own sections of this page.

## Design under test

The design is the schematic of the whole buffer (circuits/frelto.spice and the blocks it includes) with its estimated wire loads, simulated by the benches and spice options of the sign-off configuration through sweeps/crossings.toml. Each section gives the commit and the uncommitted changes it ran on.

| File | Wire loads | Total (fF) |
|---|---|---|
| circuits/frelto.spice | 16 | 320 |
| circuits/frelto_abctl.spice | 2 | 14 |
| circuits/frelto_fc.spice | 6 | 63 |

## Crossings

These corners pair the ends of the supply and temperature ranges in the ways the locked corners do not, and set the passives against the transistors. Where only supply or temperature is crossed, the passives follow the transistors as they do in the locked corners.

| Corner | Devices | VDD (V) | Temp (C) | Passives |
|---|---|---|---|---|
| ss_3v6_cold | ss | 3.6 | -10 | wcs |
| ff_3v0_hot | ff | 3.0 | 110 | bcs |
| tt_3v0_hot | tt | 3.0 | 110 | typical |
| ss_bcs_cold | ss | 3.0 | -10 | bcs |
| ss_bcs_hot | ss | 3.0 | 110 | bcs |
| ff_wcs_cold | ff | 3.6 | -10 | wcs |
| ff_wcs_hot | ff | 3.6 | 110 | wcs |

Run at 2026-12-25 11:47 UTC on commit 3eeb62e with no uncommitted change in circuits/ or benches/.

Wall time: settle 25 s, loop 13 s, openloop 50 s.

All 42 runs gave their figures, and every figure meets its limit.

The least margins are:

- Settling: 31.4 ns at ff_wcs_hot in fast mode
- Phase margin: 66.4 deg at ss_bcs_cold in fast mode
- Open-loop gain: 84.5 dB at ff_3v0_hot in fast mode

### Settling

Worst of the rising and falling edge of the 0.25 to 0.65 V step, settled to 0.1% into 2 pF.

```
signoff sim sweeps/crossings.toml settle --corner ss_3v6_cold,ff_3v0_hot,tt_3v0_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --at fast=1,0 -j 2 --seed 1 --out build/sweeps/crossings/settle
```

| Corner | Mode | Settling (ns) | Limit (ns) | Result |
|---|---|---|---|---|
| ss_3v6_cold | fast | 26.1 | 40 | pass |
| ss_3v6_cold | slow | 154.9 | 400 | pass |
| ff_3v0_hot | fast | 27.6 | 40 | pass |
| ff_3v0_hot | slow | 167.3 | 400 | pass |
| tt_3v0_hot | fast | 28.3 | 40 | pass |
| tt_3v0_hot | slow | 174.0 | 400 | pass |
| ss_bcs_cold | fast | 23.3 | 40 | pass |
| ss_bcs_cold | slow | 132.6 | 400 | pass |
| ss_bcs_hot | fast | 26.6 | 40 | pass |
| ss_bcs_hot | slow | 163.0 | 400 | pass |
| ff_wcs_cold | fast | 26.8 | 40 | pass |
| ff_wcs_cold | slow | 156.5 | 400 | pass |
| ff_wcs_hot | fast | 31.4 | 40 | pass |
| ff_wcs_hot | slow | 191.4 | 400 | pass |

### Phase margin

Loop gain by injection at INN, least of the two input levels (0.25 and 0.65 V).

```
signoff sim sweeps/crossings.toml loop --corner ss_3v6_cold,ff_3v0_hot,tt_3v0_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --at fast=1,0 -j 2 --seed 1 --out build/sweeps/crossings/loop
```

| Corner | Mode | Phase margin (deg) | Unity-gain frequency (MHz) | Limit (deg) | Result |
|---|---|---|---|---|---|
| ss_3v6_cold | fast | 79.2 | 59.8 | 55 | pass |
| ss_3v6_cold | slow | 82.0 | 11.8 | 55 | pass |
| ff_3v0_hot | fast | 71.0 | 54.4 | 55 | pass |
| ff_3v0_hot | slow | 74.9 | 9.8 | 55 | pass |
| tt_3v0_hot | fast | 77.3 | 50.4 | 55 | pass |
| tt_3v0_hot | slow | 79.0 | 8.9 | 55 | pass |
| ss_bcs_cold | fast | 66.4 | 67.4 | 55 | pass |
| ss_bcs_cold | slow | 71.3 | 13.8 | 55 | pass |
| ss_bcs_hot | fast | 70.9 | 52.9 | 55 | pass |
| ss_bcs_hot | slow | 74.2 | 9.6 | 55 | pass |
| ff_wcs_cold | fast | 79.7 | 62.3 | 55 | pass |
| ff_wcs_cold | slow | 83.1 | 12.1 | 55 | pass |
| ff_wcs_hot | fast | 84.0 | 49.1 | 55 | pass |
| ff_wcs_hot | slow | 84.6 | 8.4 | 55 | pass |

### Open-loop gain

Least gain over the DC servo grid of three input levels (0.25, 0.45 and 0.65 V) and three output levels (0.2 V, VDD/2 and VDD - 0.3 V).

```
signoff sim sweeps/crossings.toml openloop --corner ss_3v6_cold,ff_3v0_hot,tt_3v0_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --at fast=1,0 -j 2 --seed 1 --out build/sweeps/crossings/openloop
```

| Corner | Mode | Gain (dB) | Limit (dB) | Result |
|---|---|---|---|---|
| ss_3v6_cold | fast | 89.9 | 60 | pass |
| ss_3v6_cold | slow | 104.9 | 60 | pass |
| ff_3v0_hot | fast | 84.5 | 60 | pass |
| ff_3v0_hot | slow | 97.0 | 60 | pass |
| tt_3v0_hot | fast | 85.2 | 60 | pass |
| tt_3v0_hot | slow | 97.3 | 60 | pass |
| ss_bcs_cold | fast | 89.4 | 60 | pass |
| ss_bcs_cold | slow | 99.9 | 60 | pass |
| ss_bcs_hot | fast | 85.7 | 60 | pass |
| ss_bcs_hot | slow | 96.5 | 60 | pass |
| ff_wcs_cold | fast | 90.6 | 60 | pass |
| ff_wcs_cold | slow | 105.2 | 60 | pass |
| ff_wcs_hot | fast | 86.5 | 60 | pass |
| ff_wcs_hot | slow | 91.8 | 60 | pass |

## Mismatch at tt

The runs are at tt (3.3 V, 27 C). Sample n draws the kit's mismatch with seed n, so the first 30 are those of the offset row in CI. A sample that fails fails its whole row.

Run at 2026-12-25 13:45 UTC on commit 5267b4d, with these uncommitted changes:

```
 benches/loop.sp      |  5 +++++
 benches/noise.sp     |  7 +++++++
 benches/settle.sp    |  6 ++++++
 signoff/project.toml | 12 ++++++++++++
 4 files changed, 30 insertions(+)
```

Wall time: offset 192 s, settle 47 s.

### Offset

Input offset at 0.45 V over 200 samples a mode. The worst is the sample farthest from zero.

```
signoff sim sweeps/crossings.toml offset --corner tt --at fast=1,0 -j 2 --out build/sweeps/mismatch/offset --samples 200
```

| Mode | Samples | Mean (mV) | Sigma (mV) | Worst (mV) | Sigma limit (mV) | Result |
|---|---|---|---|---|---|---|
| fast | 200 | -0.05 | 2.20 | -5.67 | 4 | pass |
| slow | 200 | -0.09 | 2.07 | 6.01 | 4 | pass |

### Fast settling

Worst settling time over 30 samples, each the worse of its two edges.

```
signoff sim sweeps/crossings.toml settle --corner tt --at fast=1 -j 2 --out build/sweeps/mismatch/settle --samples 30
```

| Mode | Samples | Worst settling (ns) | Limit (ns) | Result |
|---|---|---|---|---|
| fast | 30 | 28.0 | 40 | pass |
