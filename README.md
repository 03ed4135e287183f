# Frelto

Frelto is a two-speed class-AB buffer with a rail-to-rail output, built on the thick-oxide devices
of IHP SG13G2 for a 3.0 to 3.6 V analog domain. In unity gain it buffers a divided core-supply
sense node (0.25 to 0.65 V) into the 2 pF sampling capacitor of a 10-bit SAR ADC. Fast mode
settles a 0.4 V step to 0.1% within 40 ns for DVFS transitions. A static pin selects a slow mode
with one eighth of every bias current for background monitoring.

The amplifier is a two-stage Miller design. A PMOS-input folded cascode drives a Monticelli
floating class-AB control, which sets the quiescent current of a common-source push-pull output
stage. One switch at the reference diode scales every mirrored current by eight between the
modes, and the nulling resistors of the Miller capacitors are switched with it.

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

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | ground | 0 V | analog ground and substrate |
| INP | input | 0.25 to 0.65 V | non-inverting input |
| INN | input | as INP | inverting input, tied to OUT for unity gain |
| OUT | output | 0.2 V to VDD - 0.3 V | drives 2 pF |
| IREF | input | 10 uA into the pin | bias reference, sunk to VSS |
| MODE | input | 0 or VDD, static | high selects fast mode; an open pin is pulled low (slow mode) |

## Results

Every row of the specification, from the schematic with estimated wire loads. The figures come
from `signoff run signoff/frelto.toml` (its table build/signoff/frelto/spec/table.md) over the
five corners of the specification (tt; ss at 3.0 V and -10 C or 110 C; ff at 3.6 V and -10 C or
110 C, with the passives at the matching extreme) in both modes, and the worst value is given.
The core is not drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Settling of 0.25 to 0.65 V to 0.1%, fast mode, typical | 40 ns | 23.7 ns | tt | schematic | met |
| Settling, fast mode | 40 ns | 25.4 ns | fast_hot | schematic | met |
| Settling, slow mode | 400 ns | 167.4 ns | slow_hot | schematic | met |
| Open-loop gain, CM 0.25 to 0.65 V, OUT 0.2 V to VDD - 0.3 V | 60 dB min | 85.7 dB | slow_hot, fast mode | schematic | met |
| Phase margin | 55 deg min | 60.4 deg | fast_cold, fast mode | schematic | met |
| Integrated output noise, 10 kHz to 1 GHz, fast mode | 350 uV | 239.0 uV | fast_hot | schematic | met |
| Input offset sigma, 30 fixed-seed samples | 4 mV | 2.82 mV | tt, fast mode | schematic | met |
| Supply current, fast mode | 1.2 mA | 593 uA | tt | schematic | met |
| Supply current, slow mode | 150 uA | 94.8 uA | tt | schematic | met |
| Model bandwidth against the transistors | 20% | | | model | not built yet |
| Input noise density at 1 MHz, fast mode (stretch) | 15 nV/rtHz | 20.0 nV/rtHz | slow_hot | schematic | missed (15.9 at tt) |
| Recovery from slow to fast mode (stretch) | 100 ns | 100.7 ns | fast_hot | schematic | missed (83.8 at tt) |
| Area (stretch) | | | | layout | not drawn yet |

Two rows of the project's own are held as well: the supply current with MODE left open (at most
150 uA, 94.8 uA at tt) and the output error after a 1 us supply ramp from zero (at most 0.45 mV,
0.056 mV worst). Everything that is not met or not built yet is listed in signoff/pending, which
every test run prints.

## Use

On a fresh machine with the tools below:

```
make sim     # simulates the buffer at tt in both modes and prints its main figures
make test    # runs the tests and the whole sign-off, then prints signoff/pending
```

`make test` is what CI runs (.ci/run installs the Python packages first).

## Tools

- `signoff`, the project's sign-off command. Only SIGNOFF PASS on its last line is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with numpy, scipy, pytest and matplotlib from PyPI.

## Folders

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file, and the top cell frelto.spice |
| benches/ | plain ngspice testbenches and their shared measurement files |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | measurement tests (pytest), inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table and design failure notes |
