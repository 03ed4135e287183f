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
the reference diode drives the mirror gate line, so a mode change recovers within 100 ns.

```
 MODE --> frelto_bias --> MODE_F, MODE_S ---------------------------+
 IREF -->  1x/8x bank --> NCAS, PBIAS, PCAS, VBP, VBN               |
                            |             |            |            |
                            v             v            v            v
 INP --> frelto_fc -----> GP, GN --> frelto_abctl --> frelto_out --> OUT
 INN --> PMOS-input                  floating          push-pull     |
         folded cascode              class-AB                        |
                          GP, GN <-- frelto_comp (Cc, Rz) <----------+
```

## Pins

Pins, operating conditions, the electrical characteristics over the five corners in both modes,
the main curves and the area are in the datasheet, doc/datasheet.md.

## Results

Every row of the specification, worst over the five corners of the specification (tt; ss at
3.0 V and -10 C or 110 C; ff at 3.6 V and -10 C or 110 C, with the passives at the matching
extreme) in both modes. The figures come from CI's run of commit afd4d6f in a clean clone, except
where said:

- Schematic: the schematic with its estimated wire loads. The noise, offset and supply rows and
  the model's are from `signoff run signoff/frelto_schematic.toml` (table in
  build/signoff/frelto_schematic/spec/). The others are from `signoff run signoff/frelto.toml` on
  commit 3eeb62e, before frelto had its layout key. Its circuits and benches differ from the
  current ones in comments and in the curve files that the benches now write.
- Extracted: `signoff run signoff/frelto.toml`, which simulates the netlist that Magic extracts
  from build/layout/frelto.gds with its wiring capacitance (table in build/signoff/frelto/spec/).
  signoff's own table calls these figures configured.

| Row | Limit | Schematic | Extracted | Where (extracted) | Status |
|---|---|---|---|---|---|
| Settling of 0.25 to 0.65 V to 0.1%, fast mode, typical | 40 ns | 26.0 ns | 24.4 ns | tt | met |
| Settling, fast mode | 40 ns | 30.8 ns | 31.3 ns | slow_hot | met |
| Settling, slow mode | 400 ns | 169.8 ns | 160.2 ns | fast_hot | met |
| Open-loop gain, CM 0.25 to 0.65 V, OUT 0.2 V to VDD - 0.3 V | 60 dB min | 85.7 dB | 85.7 dB | slow_hot, fast mode | met |
| Phase margin | 55 deg min | 67.7 deg | 71.0 deg | fast_cold, fast mode | met |
| Integrated output noise, 10 kHz to 1 GHz, fast mode | 350 uV | 197.1 uV | 184.9 uV | slow_hot | met |
| Input offset sigma, 30 fixed-seed samples | 4 mV | 2.41 mV | 1.94 mV | tt, slow mode | met |
| Supply current, fast mode | 1.2 mA | 898 uA | 898 uA | tt | met |
| Supply current, slow mode | 150 uA | 133.8 uA | 133.8 uA | tt | met |
| Model bandwidth against the transistors | 20% | 8.2% (fast mode only) | 12.8% | fast_cold, fast mode | met |
| Input noise density at 1 MHz, fast mode (stretch) | 15 nV/rtHz | 14.64 nV/rtHz | 13.69 nV/rtHz | slow_hot | met |
| Recovery from slow to fast mode (stretch) | 100 ns | 84.4 ns | 79.2 ns | fast_hot | met |
| Area (stretch) | | | 17347 um2 | 114.1 x 152.0 um | measured |

The project holds rows of its own as well, with the extracted figure first: the supply current
with MODE left open (at most 150 uA, 133.8 uA), the output error after a 1 us supply ramp from
zero (at most 0.45 mV, 0.057 mV), and the overshoot of IREF after a 10% step of the reference
current, which shows the gate-line follower's loop stable (at most 10%, 1.7%). On the schematic
alone, the least vds - vdsat of the summing branches and the tail over the open-loop servo grid
is at least 50 mV (54.2 mV at slow_hot in slow mode), and the slew rate that the hand model
predicts in fast mode is at least 40 V/us (47.1 V/us at slow_cold). Two faults are planted in
circuits/ and act on the schematic: F1 swaps the mode decode at the reference diode and fails the
slow-mode supply current (983 uA), and F2 draws the tail source with half its unit devices, which
fails the model's slew row (23.6 V/us at slow_cold).

The hand model (model/) reads the operating point of the netlist being judged, finds each stage
by its terminal nets and predicts the open-loop gain, the closed-loop bandwidth, the slew rate and
the output noise. Its bench prints the transistors' figures beside its own. At tt on the extracted
netlist, in the same CI run of commit afd4d6f:

| Figure | Fast mode, transistors | Fast mode, model | Slow mode, transistors | Slow mode, model |
|---|---|---|---|---|
| Closed-loop -3 dB bandwidth | 80.2 MHz | 78.0 MHz | 13.8 MHz | 15.0 MHz |
| DC gain at 0.45 V | 95.4 dB | 95.3 dB | 105.6 dB | 103.2 dB |
| Output noise, 10 kHz to 1 GHz | 157.2 uV | 96.4 uV | 143.5 uV | 105.1 uV |
| Slew rate | | 48.7 V/us | | 6.3 V/us |

The model's noise holds the channel thermal noise of the input pair, the folding sinks and the
top mirror only, so it reads below .noise, which also holds their flicker noise and the noise of
the bias lines and cascodes. doc/datasheet.md gives the model against the transistors at every
corner.

On the extracted netlist signoff notes that the settle, offset, supply, supply_open, modeswitch,
helper and psrr benches found an operating point only through ngspice's transient fallback. In the
slow-mode supply run at tt, which we read, the singular nodes were the joints between the series
segments of the extracted nulling resistors. The extracted figures agree with the schematic's.

The layout configuration, `signoff run signoff/frelto_layout.toml`, checks DRC and LVS of the
drawn core and fast settling on its extracted netlist at tt, slow_cold and fast_hot (25.5 ns at
fast_hot). Its planted fault swaps the plates of one Miller capacitor and must fail LVS.
layout/rules.py measures two of the kit's rules on the drawn core by our own means: the largest
distance from N+ active outside an n-well to a substrate tie (10.75 um against 20 um, LU.b) and
the least margin to the wide-metal spacing rules (0.07 um on Metal1).

The buffer was also run outside the five corners, at the crossings of supply, temperature and
passives that the specification allows, and with 200 mismatch samples at tt (offset sigma
2.20 mV fast, 2.07 mV slow). doc/corners.md holds those runs, which CI does not repeat.

Everything that is not met or not built yet is listed in signoff/pending, which every test run
prints. It is empty: every configuration ends in SIGNOFF PASS.

![Layout of the drawn core](doc/layout.png)

## Use

On a fresh machine with the tools below:

```
make sim     # simulates the buffer at tt in both modes and prints its main figures
make layout  # draws the core into build/layout/frelto.gds
make test    # draws the core, runs the tests, the rule script and the three configurations, then prints signoff/pending
make datasheet RUNS=../clone   # curves and tables of doc/datasheet.md from the runs of make test in another checkout
```

`make test` is what CI runs (.ci/run installs the Python packages first).

## Tools

- `signoff`, the project's sign-off command. Only SIGNOFF PASS on its last line is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout with the kit's PCell library, which draws the core (layout/frelto.py).
- Python 3 with numpy, scipy, pytest, matplotlib and klayout from PyPI. The model uses numpy and
  scipy, the datasheet generator matplotlib.

## Folders

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file, and the top cell frelto.spice |
| benches/ | plain ngspice testbenches and their shared measurement files |
| signoff/ | the three configurations, the project file with the benches, project rows and spice options, the copies of the locked limits, and the pending list |
| layout/ | the layout script, the rule measurement script and the layout plot |
| sweeps/ | the corners beyond the locked five and the mismatch runs, with their recorder (`make crossings`, `make mismatch`) |
| model/ | the hand model (netlist reader, stage finder, operating-point file, equations) and its command bench |
| tests/ | measurement and model tests (pytest), inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet with its generator and curves, design review table, design failure notes, the runs beyond the locked corners and the layout plot |
