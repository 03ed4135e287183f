# Frelto

Frelto is a two-speed class-AB buffer with a rail-to-rail output, built on the thick-oxide devices
of IHP SG13G2 for a 3.0 to 3.6 V analog domain. In unity gain it buffers a divided core-supply
sense node (0.25 to 0.65 V) into the 2 pF sampling capacitor of a 10-bit SAR ADC. Fast mode
settles a 0.4 V step to 0.1% within 40 ns for DVFS transitions. A static pin selects a slow mode
with one eighth of every bias current for background monitoring.

The amplifier is a two-stage Miller design. A PMOS-input folded cascode drives a Monticelli
floating class-AB control, which sets the quiescent current of a common-source push-pull output
stage. The NMOS of the floating pair, and of its copy in the other branch, has a cascode, so that
no device holds the whole span between the output gates, where impact ionization would give GP
and GN a negative common-mode conductance and invert the slow-mode gain at the fast corners. One
switch at the reference diode scales every mirrored current by eight between the
modes, and the nulling resistors of the Miller capacitors are switched with it. A follower on
the reference diode drives the mirror gate line, so a mode change recovers within 100 ns. The
folding sinks (NSINK) and the tail (PBIAS) have follower-driven lines of their own, so that at a
fast-to-slow change the tail current falls before the sinks and the input pair keeps its
headroom. A bias-loss clamp turns the whole buffer off when IREF is removed, and the slow-mode
compensation capacitor keeps its charge meanwhile, so the buffer comes back sooner when IREF
returns.

For the precision range the first stage is chopped in step with the ADC. The ADC controller
toggles CHOP once per conversion, just after its sampling switch opens, and the monitor averages
each pair of conversions. Three commutators swap every leg of the first stage: CH1 at the gates of
the input pair, CH2 at the drains of the NMOS cascodes and CH3 at the drains of the PMOS cascodes.
The first stage's offset then changes sign at OUT and cancels in the pair. frelto_chop decodes
CHOP and drives two overlapping phases, so that no cascode drain is ever left open. Held at a rail,
CHOP leaves Frelto the buffer above.

```
 MODE --> frelto_bias --> MODE_F, MODE_S ---------------------------+
 IREF -->  1x/8x bank --> NSINK, NCAS, PBIAS, PCAS, VBP, VBN        |
                            |             |            |            |
 CHOP --> frelto_chop --> PHI_A, PHI_B, PHI_AN, PHI_BN |            |
                            |             |            |            |
                            v             v            v            v
 INP --> frelto_fc -----> GP, GN --> frelto_abctl --> frelto_out --> OUT
 INN --> PMOS-input                  floating          push-pull     |
         folded cascode,             class-AB                        |
         commutators CH1 to CH3
                          GP, GN <-- frelto_comp (Cc, Rz) <----------+
 IREF, NBIAS --> frelto_clamp --> GP, VBP to VDD and GN, VBN to VSS without IREF
                                  BIAS_PRESENT --> frelto_bias, slow compensation kept
```

## Pins

The port order of the subcircuit frelto (circuits/frelto.spice) is VDD VSS INP INN OUT IREF MODE
CHOP.

| Pin | Function |
|---|---|
| VDD, VSS | 3.0 to 3.6 V analog supply and ground |
| INP, INN | inputs, 0.25 to 0.65 V; INN is tied to OUT for unity gain |
| OUT | output, 0.2 V to VDD - 0.3 V into 2 pF |
| IREF | 10 uA bias reference into the pin |
| MODE | high selects fast mode; an open pin is pulled low (slow mode) |
| CHOP | chop state of the first stage, toggled once per conversion for the precision range; an open pin is pulled low |

Operating conditions, the electrical characteristics over the five corners in both modes, the
precision range, the main curves and the area are in the datasheet, doc/datasheet.md.

## Results

Every row of the specification, worst over the five corners of the specification (tt; ss at
3.0 V and -10 C or 110 C; ff at 3.6 V and -10 C or 110 C, with the passives at the matching
extreme) in both modes. The figures come from .ci/run on a fresh clone of commit 26019dc with an
empty HOME, except where said:

- Schematic: the schematic with its estimated wire loads. The noise, offset and supply rows and
  the project's schematic rows are from `signoff run signoff/frelto_schematic.toml` (table in
  build/signoff/frelto_schematic/spec/), in that run. The others are from `signoff sim
  signoff/frelto_schematic.toml settle openloop loop noise model --corner
  tt,slow_cold,slow_hot,fast_cold,fast_hot --at fast=1,0 --samples 0` and the same command for
  modeswitch without `--at`, run on the same clone. No row judges those, so they are figures
  only.
- Extracted: `signoff run signoff/frelto.toml`, which simulates the netlist that Magic extracts
  from build/layout/frelto.gds with its wiring capacitance (table in build/signoff/frelto/spec/),
  in the run of 26019dc. signoff's own table calls these figures configured.

Every locked row holds the buffer with CHOP low, the straight phase.

| Row | Key | Bench | Limit | Schematic | Extracted | Where (extracted) | Status |
|---|---|---|---|---|---|---|---|
| Settling of 0.25 to 0.65 V to 0.1%, fast mode, typical | function_tt | settle | 40 ns | 29.6 ns | 29.7 ns | tt | met |
| Settling, fast mode | settle_fast | settle | 40 ns | 31.9 ns | 31.9 ns | slow_hot | met |
| Settling, slow mode | settle_slow | settle | 400 ns | 242.2 ns | 241.4 ns | slow_hot | met |
| Open-loop gain, CM 0.25 to 0.65 V, OUT 0.2 V to VDD - 0.3 V, signed | gain | openloop | 60 dB min | 85.4 dB | 85.5 dB | fast_hot, fast mode | met |
| Phase margin | phase_margin | loop | 55 deg min | 66.6 deg | 65.4 deg | fast_cold, fast mode | met |
| Integrated output noise, 10 kHz to 1 GHz, fast mode | noise | noise | 350 uV | 261.5 uV | 251.1 uV | fast_hot | met |
| Input offset sigma, 30 fixed-seed samples | offset | offset | 4 mV | 2.39 mV | 1.65 mV | tt, slow mode | met |
| Supply current, fast mode | idd_fast | supply | 1.2 mA | 965.4 uA | 965.3 uA | tt | met |
| Supply current, slow mode | idd_slow | supply | 150 uA | 134.1 uA | 134.1 uA | tt | met |
| Model bandwidth against the transistors | model_bw | model | 20% | 16.4%, not judged | 12.2% | slow_hot, slow mode | met |
| Input noise density at 1 MHz, fast mode (stretch) | noise_density | noise | 15 nV/rtHz | 14.58 nV/rtHz | 13.68 nV/rtHz | slow_hot | met |
| Recovery from slow to fast mode (stretch) | mode_recovery | modeswitch | 100 ns | 75.3 ns | 83.0 ns | slow_hot | met |
| Area (stretch) | area | none, the drawn cell | | | 22111 um2 | 119.8 x 184.5 um | measured |

The precision range has rows of its own. The same limits hold the buffer with CHOP high, and the
settling after a CHOP edge, the error of a pair of conversions and the residual offset after pairing
are judged:

| Row | Key | Bench | Limit | Figure | Where | Status |
|---|---|---|---|---|---|---|
| Settling, fast mode, CHOP high | settle_fast_chop | settle | 40 ns | 32.0 ns | slow_hot, extracted | met |
| Settling, slow mode, CHOP high | settle_slow_chop | settle | 400 ns | 241.4 ns | slow_hot, extracted | met |
| Open-loop gain, CHOP high, signed | gain_chop | openloop | 60 dB min | 85.5 dB | fast_hot, fast mode, extracted | met |
| Phase margin, CHOP high | phase_margin_chop | loop | 55 deg min | 65.7 deg | fast_cold, fast mode, extracted | met |
| Settling to 20 uV after a CHOP edge, fast mode | t_chop_fast | chop_settle | 40 ns | 44.8 ns | slow_hot, extracted | not met, pending |
| Settling to 20 uV after a CHOP edge, slow mode | t_chop_slow | chop_settle | 400 ns | 176.1 ns | slow_hot, extracted | met |
| Same over 30 mismatch samples, fast mode | t_chop_fast_samples | chop_settle | 40 ns | 24.1 ns | tt, schematic | met |
| Same over 30 mismatch samples, slow mode | t_chop_slow_samples | chop_settle | 400 ns | 116.8 ns | tt, schematic | met |
| Error of a pair of conversions at 0.45 V | pair_error | chop_settle | 20 uV | 14.06 uV | slow_cold, fast mode, extracted | met |
| Residual offset sigma after pairing, 30 samples | residual_uv | chop_offset | 20 uV | 4.70 uV | tt, fast mode, schematic | met |
| Residual offset sigma after pairing (stretch) | residual_uv_stretch | chop_offset | 5 uV | 4.70 uV | tt, fast mode, schematic | met |
| Supply current added by CHOP toggled at 1 MHz | datasheet_chop_supply | chop_settle | | 6.76 uA | tt, extracted | measured |

No row judges the model's bandwidth on the schematic. model_bw is a row of signoff/frelto.toml
alone, so the schematic's 16.4% is only what the model bench printed in the `signoff sim` run
above. On the schematic the model is judged by its slew rate alone (model_slew).

The project holds rows of its own as well, with the extracted figure first: the recovery to within
0.4 mV after a fast-to-slow mode change, single and after a 50 ns fast pulse (recovery_to_slow, at
most 150 ns, 174.7 ns at slow_hot after the pulse, not met and open in signoff/pending; 158.2 ns for
the single change, 122.8 ns on the schematic at fast_hot), the supply current 10 us after IREF steps
from 10 uA
to zero while running (idd_iref_off, at most 1 uA, 0.081 uA at fast_hot in fast mode), the recovery
to within 0.4 mV after a 10 uA IREF returns from 10 us away (iref_return, at most 400 ns, 396.3 ns
at slow_hot in slow mode) and after it arrives 20 us after a 10 us supply ramp (iref_arrival, at
most 400 ns, 663.0 ns at slow_cold in slow mode, not met and open in signoff/pending; fast mode
186.1 ns), the supply current with MODE and CHOP left open (idd_mode_open, at most 150 uA,
134.1 uA), the output error after a 1 us supply ramp from zero (powerup, at most 0.45 mV,
0.014 mV), and the overshoot of IREF after a 10% step of the reference current, which shows the
gate-line follower's loop stable (helper_overshoot, at most 10%, 0.10%). On the schematic alone:
the least source-drain voltage of the input pair, tail to either folding node, through a
slow-to-fast and a fast-to-slow change is at least 300 mV (pair_headroom, 422 mV at fast_hot); the
least vds - vdsat of the summing branches and the tail over the servo grid (input common mode
0.25 to 0.65 V, OUT at 0.2 V, VDD/2 and VDD - 0.3 V) is at least 50 mV in every one of 10 mismatch
samples at each of the five corners in both modes
(saturation_margin, 58.1 mV at fast_hot in slow mode); and the slew rate that the hand model
predicts in fast mode is at least 40 V/us (model_slew, 42.5 V/us at slow_cold). Three faults are
planted in circuits/ and act on the schematic: F1 swaps the mode decode at the reference diode and
fails the slow-mode supply current, F2 draws the tail source with half its unit devices, which
fails the model's slew row, and F4 leaves the PMOS leg commutator on the straight phase, which
fails residual_uv. With CHOP low F4 changes nothing but the load on the PMOS phase lines: a
patched copy read the same settling, phase margin, noise density and supply current as the
product at the corners tried (schematic, slow_hot, fast_cold and tt).

The hand model (model/) reads the operating point of the netlist being judged, finds each stage
by its terminal nets and predicts the open-loop gain, the closed-loop bandwidth, the slew rate and
the output noise. Its bench prints the transistors' figures beside its own. At tt on the extracted
netlist, in the same run of commit 26019dc:

| Figure | Fast mode, transistors | Fast mode, model | Slow mode, transistors | Slow mode, model |
|---|---|---|---|---|
| Closed-loop -3 dB bandwidth | 79.6 MHz | 72.5 MHz | 13.7 MHz | 14.5 MHz |
| DC gain at 0.45 V | 97.2 dB | 97.4 dB | 103.7 dB | 103.9 dB |
| Output noise, 10 kHz to 1 GHz | 211.4 uV | 91.2 uV | 185.6 uV | 102.7 uV |
| Slew rate | | 44.2 V/us | | 5.7 V/us |

The model's noise holds the channel thermal noise of the input pair, the folding sinks and the
top mirror only, so it reads below .noise, which also holds their flicker noise and the noise of
the bias lines and cascodes. doc/datasheet.md gives the model against the transistors at every
corner.

The extracted netlist holds its rsil body nodes only by 1e15 ohm, below ngspice's pivot
tolerance, so operating points on it used to need ngspice's transient fallback, and the slow-mode
open-loop servo at tt lost its operating point outright. The project's spice options now shunt
every node with 1e12 ohm (rshunt), and every bench finds its operating points by gmin stepping:
signoff prints no fallback note in CI, and the crossings of doc/corners.md converge at every
servo point on the extracted core as on the schematic. Run at tt in both modes with and without
the shunt, the figures moved by at most 0.01 dB (supply rejection at 1 kHz), 8 ps (fast-to-slow
recovery) and 0.6 uV (offset at the nominal point), besides about 4 nA that the shunts draw from
the supply with IREF removed. The schematic draws each nulling resistor as the layout's rsil
segments, so both netlists carry the same resistance (1.21 kohm and 2.03 kohm a side at tt).

The layout configuration, `signoff run signoff/frelto_layout.toml`, checks DRC and LVS of the
drawn core and fast settling on its extracted netlist at tt, slow_cold and fast_hot (30.2 ns at
fast_hot, the worst of the three). Its planted fault swaps the plates of one Miller capacitor and
must fail LVS.
layout/rules.py measures two of the kit's rules on the drawn core by our own means: the largest
distance from N+ active outside an n-well to a substrate tie (10.75 um against 20 um, LU.b) and
the least margin to the wide-metal spacing rules (0.07 um on Metal1). Magic writes the abstract
view build/layout/frelto.lef from the GDS (`make lef`), and the lef check of the layout
configuration judges it (3 of 3 items passed in CI's run of commit 26019dc). VDD and VSS are pins on
their spines. The signal pins are label points on Metal3 inside the core, under the obstruction of
the metals above, so a router cannot reach them from outside the block.

Extraction gives capacitance only, so the supply paths are designed and measured by our own means.
Each supply row has a rail under it on Metal3 and Metal5, over its tap strip. Every source strap
lands on the Metal3 rail with two Via2 cuts, and stacks of three Via3 and three Via4 cuts join the
two rails every 1.2 um where no signal column passes. VDD and VSS each have one 4 um TopMetal1
spine across every row that they reach, and under a spine a rail rises through 24 Via3, 24 Via4
and 8 TopVia1 cuts. The two followers in the bias row nb2 draw 105 uA from VDD and the PBIAS
follower returns 31 uA to VSS from the top bias row, so those rows reach the other net's spine on a
double-width Metal3 track with 8 Via3, 8 Via4 and 3 TopVia1 cuts. `make supply` (in CI) takes the
current of every device at fast_hot in fast mode from the schematic (the device_currents bench),
shares it out over the drawn devices, and layout/supply.py solves both nets on the drawn GDS with
the typical and maximum sheet and cut resistances of the SG13G2 Process Specification. In CI's run
of commit 26019dc:

| Figure | Measured | Limit |
|---|---|---|
| Current per Via1 to Via4 cut | 0.0174 mA (Via2 of an output NMOS strap on the nout rail) | 0.2 mA |
| Current per TopVia1 cut | 0.058 mA | 0.7 mA |
| Drop from a pin to a device contact, maximum resistance | 1.29 mV (VSS in nout) | 2 mV |
| Same, typical resistance | 0.79 mV | |

Every limit is half the process specification's figure for 105 C, because Frelto runs to 110 C.
doc/supply.md gives the drop to every row. The metal current densities are printed beside their
limits as well (at most 0.83 mA/um, on TopMetal1, against 7.5 mA/um) but not judged, because the
mesh reads high next to every cut.

The buffer was also run outside the five corners, at the crossings of supply, temperature and
passives that the specification allows, on the schematic and on the extracted core (make crossings
on commit 26019dc; tt at 3.6 V and 110 C reads 98.0 dB of signed slow-mode gain on both), and with
200
mismatch samples of the schematic at tt (offset sigma 2.42 mV fast, 2.24 mV slow). doc/corners.md
holds those runs, with the commit they ran on; CI does not repeat them.

Everything that is not met or not built yet is listed in signoff/pending, which every test run
prints. It holds three rows of the extracted core, iref_arrival, recovery_to_slow and
t_chop_fast, each unmet after three recorded attempts, so signoff/frelto.toml ends in SIGNOFF OPEN
and the other two configurations in SIGNOFF PASS. .ci/run took 49.6 minutes on the fresh clone of
commit 26019dc, over the 30 minutes that CI aims at, while make crossings ran beside it on two of
the machine's eight cores (40.4 minutes alone on commit c255e8e): the chopped core has about a fifth
more devices to simulate, the rows with CHOP high and the chopper benches add about 130 runs, and
the open-loop grid has twelve servo points. make signoff runs the three configurations at once.

![Layout of the drawn core](doc/layout.png)

## Use

On a fresh machine with the tools below:

```
make sim     # simulates the buffer at tt in both modes and prints its main figures
make layout  # draws the core into build/layout/frelto.gds
make lef     # writes its LEF abstract, build/layout/frelto.lef
make supply  # current per cut and drop on the supply paths of the drawn core
make test    # all of the above, the tests, the rule script and the three configurations, then
prints signoff/pending
make datasheet RUNS=../clone   # curves and tables of doc/datasheet.md from the runs of make test in
another checkout
```

`make test` is what CI runs (.ci/run installs the Python packages first).

While working, one bench can be run at one corner, for example the settling bench on the
schematic at tt:

```
signoff sim signoff/frelto_schematic.toml settle --corner tt
```

It prints what the bench prints and the verdict of every row on those figures at the corners it
ran, and signs off nothing. `--at fast=1,0` runs it in both modes, and signoff/frelto.toml in place
of the schematic configuration runs it on the extracted core, as `make sim` does.

## Tools

- `signoff`, the project's sign-off command. Only SIGNOFF PASS on its last line is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout with the kit's PCell library, which draws the core (layout/frelto.py).
- Magic with the kit's technology, which writes the LEF abstract (layout/lef.tcl).
- Python 3 with numpy, scipy, pytest, matplotlib and klayout from PyPI, at the versions that
  .ci/run installs. The model and the supply measurement use numpy and scipy, the datasheet
  generator and the layout plot matplotlib.

## Folders

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file, and the top cell frelto.spice |
| benches/ | plain ngspice testbenches and their shared measurement files |
| signoff/ | the three configurations, the project file with the benches, project rows and spice options, the copies of the locked limits, and the pending list |
| layout/ | the layout script, the rule and supply measurement scripts with the device-current bench, the LEF script and the layout plot |
| sweeps/ | the corners beyond the locked five and the mismatch runs, with their recorder (`make crossings`, `make mismatch`) |
| model/ | the hand model (netlist reader, stage finder, operating-point file, equations) and its command bench |
| tests/ | measurement and model tests (pytest), inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet with its generator and curves, design review table, design failure notes, the runs beyond the locked corners and the layout plot |
