# Frelto datasheet

Frelto is a two-speed class-AB buffer with a rail-to-rail output on the thick-oxide devices of IHP
SG13G2. In unity gain it drives the 2 pF sampling capacitor of a 10-bit SAR ADC from a divided
core-supply sense node. Fast mode settles a 0.4 V step to 0.1% within 40 ns for DVFS transitions.
Slow mode runs every bias current at one eighth, for background monitoring, and is selected by a
static pin.

The amplifier has two stages. A PMOS-input folded cascode drives a Monticelli floating class-AB
control, which sets the quiescent current of a common-source push-pull output stage. Miller
capacitors with switched nulling resistors compensate it in both modes. One switch at the
reference diode scales every mirrored current by eight.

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

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 3.0 | 3.3 | 3.6 | V |
| Temperature | -10 | 27 | 110 | C |
| Input voltage, unity gain | 0.25 | | 0.65 | V |
| Load capacitance | | 2 | | pF |
| Source resistance at INP | | 50 | | ohm |
| Reference current into IREF | | 10 | | uA |

The reference current comes from outside the block and is not counted in its supply current.
MODE must be held at a rail. A change of mode is allowed at any time, and the output then
recovers as given below.

## Electrical characteristics

Every figure below is simulated in unity gain with a 2 pF load and a 50 ohm source, at the five
corners of the specification:

| Corner | Devices | VDD (V) | Temp (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 3.3 | 27 | typical |
| slow_cold | ss | 3.0 | -10 | worst case |
| slow_hot | ss | 3.0 | 110 | worst case |
| fast_cold | ff | 3.6 | -10 | best case |
| fast_hot | ff | 3.6 | 110 | best case |

Each corner's figure is the worse of what its run printed (for example the gain over input
common mode and output level, or settling after the rising and the falling edge). Typ is that
figure at tt, and min and max span the corners that the row was run at. Rows given at tt alone
show typ only. Offset sigma is taken over 30 fixed-seed mismatch samples at tt.

The table names the run that made it. The extracted netlist is the one that Magic extracts from
the drawn core with its wiring capacitance, and signoff's own tables call it configured.

<!-- tables: begin, written by doc/datasheet.py -->
<!-- tables: end -->

Slow mode draws more than 150 uA at fast_cold. The specification gives the supply current at the
typical corner only, where it is met.

## Curves

The curves come from the same extracted run as the tables, at tt. The offset histogram comes from
200 mismatch samples of the schematic (`make mismatch`, recorded in doc/corners.md).

![Settling of the 0.4 V step in both modes](settle.png)

![Loop gain and phase in fast mode](loop.png)

![Output noise density in fast mode](noise.png)

![Supply rejection in both modes](psrr.png)

![Input offset over 200 mismatch samples](offset.png)

## Hand model

Frelto is sized by a hand model of its stages, which is part of the IP (model/). The model bench
runs an operating point of the netlist being signed off, writes each device's gm, gds and
capacitances to a file, and predicts from that file:

- the open-loop gain, gm/gds of the first stage (with its cascoded output conductance) times that
  of the output stage;
- the closed-loop -3 dB bandwidth in unity gain, from two poles and the zero of the nulling
  resistors. The folding-node and mirror poles are lumped into the second pole, and the pole of
  the nulling resistance with the first-stage capacitance is kept as a third;
- the slew rate, the tail current over the Miller capacitance;
- the output noise from 10 kHz to 1 GHz, from the thermal noise 4kT gamma gm of the input pair,
  the folding sinks and the top mirror (gamma 2/3 in strong inversion, n/2 in weak), referred to
  the input by the DC gain and integrated through one pole at the closed-loop bandwidth.

The devices of each stage are found by their terminal nets, so the model reads the schematic and
the extracted netlist alike. The same run simulates the closed loop, the loop gain at 10 Hz and
the output noise of the transistors, and prints them beside the model's figures (last table
above). The model's noise holds channel thermal noise only, so it reads below .noise, which also
holds flicker noise and the noise of the bias lines and cascodes.

## Layout

![Layout of the drawn core](layout.png)

The core is drawn by layout/frelto.py with the kit's PCells. The input pair is common-centroid in
its own n-well tied to the tail. The area is given under the tables above.
