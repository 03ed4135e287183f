# Frelto

Frelto is a two-speed class-AB buffer with a rail-to-rail output, built on the thick-oxide devices
of IHP SG13G2 for a 3.0 to 3.6 V analog domain. In unity gain it buffers a divided core-supply
sense node (0.25 to 0.65 V) into the 2 pF sampling capacitor of a 10-bit SAR ADC. Fast mode
settles a 0.4 V step to 0.1% within 40 ns for DVFS transitions. A static pin selects a slow mode
with one eighth of every bias current for background monitoring.

The amplifier is a two-stage Miller design. A PMOS-input folded cascode drives a Monticelli
floating class-AB control, which sets the quiescent current of a common-source push-pull output
stage. One switch at the reference diode scales every mirrored current by eight between the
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
extreme) in both modes. The figures come from .ci/run on a fresh clone of commit 5e34ae5 with an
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
  in the run of 5e34ae5. signoff's own table calls these figures configured.

| Row | Key | Bench | Limit | Schematic | Extracted | Where (extracted) | Status |
|---|---|---|---|---|---|---|---|
| Settling of 0.25 to 0.65 V to 0.1%, fast mode, typical | function_tt | settle | 40 ns | 19.5 ns | 20.8 ns | tt | met |
| Settling, fast mode | settle_fast | settle | 40 ns | 28.4 ns | 29.6 ns | slow_hot | met |
| Settling, slow mode | settle_slow | settle | 400 ns | 161.9 ns | 158.6 ns | slow_hot | met |
| Open-loop gain, CM 0.25 to 0.65 V, OUT 0.2 V to VDD - 0.3 V | gain | openloop | 60 dB min | 85.7 dB | 85.7 dB | slow_hot, fast mode | met |
| Phase margin | phase_margin | loop | 55 deg min | 68.9 deg | 70.7 deg | fast_cold, fast mode | met |
| Integrated output noise, 10 kHz to 1 GHz, fast mode | noise | noise | 350 uV | 204.5 uV | 188.2 uV | fast_hot | met |
| Input offset sigma, 30 fixed-seed samples | offset | offset | 4 mV | 1.63 mV | 1.68 mV | tt, slow mode | met |
| Supply current, fast mode | idd_fast | supply | 1.2 mA | 968.6 uA | 968.6 uA | tt | met |
| Supply current, slow mode | idd_slow | supply | 150 uA | 136.5 uA | 136.5 uA | tt | met |
| Model bandwidth against the transistors | model_bw | model | 20% | 10.3%, not judged | 14.2% | fast_cold, fast mode | met |
| Input noise density at 1 MHz, fast mode (stretch) | noise_density | noise | 15 nV/rtHz | 14.69 nV/rtHz | 13.73 nV/rtHz | slow_hot | met |
| Recovery from slow to fast mode (stretch) | mode_recovery | modeswitch | 100 ns | 66.7 ns | 71.8 ns | slow_hot | met |
| Area (stretch) | area | none, the drawn cell | | | 17326 um2 | 113.5 x 152.7 um | measured |

No row judges the model's bandwidth on the schematic. model_bw is a row of signoff/frelto.toml
alone, so the schematic's 10.3% is only what the model bench printed in the `signoff sim` run
above. On the schematic the model is judged by its slew rate alone (model_slew).

The project holds rows of its own as well, with the extracted figure first: the recovery to within
0.4 mV after a fast-to-slow mode change, single and after a 50 ns fast pulse (recovery_to_slow, at
most 150 ns, 126.4 ns at slow_hot after the pulse; 96.6 ns on the schematic), the supply current
10 us after IREF steps from 10 uA to zero while running (idd_iref_off, at most 1 uA, 0.069 uA at
fast_hot in fast mode), the recovery to within 0.4 mV after a 10 uA IREF returns from 10 us away
(iref_return, at most 400 ns, 388.6 ns at slow_hot in slow mode) and after it arrives 20 us after a
10 us supply ramp (iref_arrival, at most 400 ns, 681.6 ns at slow_cold in slow mode, not met and
open in signoff/pending; fast mode 186.3 ns), the supply current with MODE left open
(idd_mode_open, at most 150 uA, 136.5 uA), the output error after a 1 us supply ramp from zero
(powerup, at most 0.45 mV, 0.055 mV), and the overshoot of IREF after a 10% step of the reference
current, which shows the gate-line follower's loop stable (helper_overshoot, at most 10%, 0.10%).
On the schematic alone: the least source-drain voltage of the input pair, tail to either folding
node, through a slow-to-fast and a fast-to-slow change is at least 300 mV (pair_headroom, 395 mV at
fast_hot); the least vds - vdsat of the summing branches and the tail over the open-loop servo grid
is at least 50 mV in every one of 10 mismatch samples at each of the five corners in both modes
(saturation_margin, 56.7 mV at fast_cold in slow mode); and the slew
rate that the hand model predicts in fast mode is at least 40 V/us (model_slew, 46.7 V/us at
slow_cold). Two faults are planted in circuits/ and act on the schematic: F1 swaps the mode decode
at the reference diode and fails the slow-mode supply current, and F2 draws the tail source with
half its unit devices, which fails the model's slew row.

The hand model (model/) reads the operating point of the netlist being judged, finds each stage
by its terminal nets and predicts the open-loop gain, the closed-loop bandwidth, the slew rate and
the output noise. Its bench prints the transistors' figures beside its own. At tt on the extracted
netlist, in the same run of commit 5e34ae5:

| Figure | Fast mode, transistors | Fast mode, model | Slow mode, transistors | Slow mode, model |
|---|---|---|---|---|
| Closed-loop -3 dB bandwidth | 81.1 MHz | 77.9 MHz | 13.7 MHz | 14.9 MHz |
| DC gain at 0.45 V | 95.4 dB | 95.3 dB | 104.2 dB | 102.1 dB |
| Output noise, 10 kHz to 1 GHz | 161.4 uV | 96.7 uV | 146.5 uV | 105.6 uV |
| Slew rate | | 48.4 V/us | | 6.2 V/us |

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
segments, so both netlists carry the same resistance (878 ohm and 2.03 kohm a side at tt).

The layout configuration, `signoff run signoff/frelto_layout.toml`, checks DRC and LVS of the
drawn core and fast settling on its extracted netlist at tt, slow_cold and fast_hot (22.9 ns at
slow_cold). Its planted fault swaps the plates of one Miller capacitor and must fail LVS.
layout/rules.py measures two of the kit's rules on the drawn core by our own means: the largest
distance from N+ active outside an n-well to a substrate tie (10.75 um against 20 um, LU.b) and
the least margin to the wide-metal spacing rules (0.07 um on Metal1). Magic writes the abstract
view build/layout/frelto.lef from the GDS (`make lef`), and the lef check of the layout
configuration judges it (3 of 3 items passed in CI's run of commit 5e34ae5). VDD and VSS are pins on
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
of commit 5e34ae5:

| Figure | Measured | Limit |
|---|---|---|
| Current per Via1 to Via4 cut | 0.016 mA (Via2 of an output NMOS strap on the nout rail) | 0.2 mA |
| Current per TopVia1 cut | 0.054 mA | 0.7 mA |
| Drop from a pin to a device contact, maximum resistance | 1.08 mV (VSS in nout) | 2 mV |
| Same, typical resistance | 0.65 mV | |

Every limit is half the process specification's figure for 105 C, because Frelto runs to 110 C.
doc/supply.md gives the drop to every row. The metal current densities are printed beside their
limits as well (at most 0.81 mA/um, on TopMetal1, against 7.5 mA/um) but not judged, because the
mesh reads high next to every cut.

The buffer was also run outside the five corners, at the crossings of supply, temperature and
passives that the specification allows, on the schematic and on the extracted core, and with 200
mismatch samples of the schematic at tt (offset sigma 2.42 mV fast, 2.24 mV slow). doc/corners.md
holds those runs, with the commit they ran on; CI does not repeat them.

Everything that is not met or not built yet is listed in signoff/pending, which every test run
prints. It holds one row, iref_arrival, so signoff/frelto.toml ends in SIGNOFF OPEN and the
other two configurations in SIGNOFF PASS.

![Layout of the drawn core](doc/layout.png)

## Use

On a fresh machine with the tools below:

```
make sim     # simulates the buffer at tt in both modes and prints its main figures
make layout  # draws the core into build/layout/frelto.gds
make lef     # writes its LEF abstract, build/layout/frelto.lef
make supply  # current per cut and drop on the supply paths of the drawn core
make test    # all of the above, the tests, the rule script and the three configurations, then prints signoff/pending
make datasheet RUNS=../clone   # curves and tables of doc/datasheet.md from the runs of make test in another checkout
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
