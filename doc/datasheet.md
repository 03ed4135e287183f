# Frelto datasheet

Frelto is a two-speed class-AB buffer with a rail-to-rail output on the thick-oxide devices of IHP
SG13G2. In unity gain it drives the 2 pF sampling capacitor of a 10-bit SAR ADC from a divided
core-supply sense node. Fast mode settles a 0.4 V step to 0.1% within 40 ns for DVFS transitions.
Slow mode runs every bias current at one eighth, for background monitoring, and is selected by a
static pin.

The amplifier has two stages. A PMOS-input folded cascode drives a Monticelli floating class-AB
control, which sets the quiescent current of a common-source push-pull output stage. Miller
capacitors with switched nulling resistors compensate it in both modes. One switch at the
reference diode scales every mirrored current by eight. Three commutators swap every leg of the
first stage when CHOP changes state, so that the average of two conversions taken in opposite
chop states is free of the first stage's offset (the precision range below).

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
| CHOP | input | 0 or VDD, toggled once per conversion | chop state of the first stage, for the precision range; an open pin is pulled low (straight phase) |

VDD and VSS are TopMetal1 spines, 4 um wide, that run across the rows of the core, and each whole spine
is its pin in the LEF abstract (`make lef` writes build/layout/frelto.lef). The other pins are label
points on their Metal3 tracks inside the core, under the obstruction of the metals above, so a router
cannot reach them from outside the block.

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
recovers as given below. CHOP is driven from a rail-to-rail logic output (the benches drive it through 1 kohm with 1 ns
edges). Held at either rail, Frelto meets every row below, and the rows marked CHOP high give the
figures of the cross phase.

## Off state

Removing the reference powers the buffer down. A bias-loss detector senses the mirror gate line
NBIAS; once the line has decayed with IREF gone, it pulls the gates of both output devices and
of the class-AB pair to their off rails (GP and VBP to VDD, GN and VBN to VSS) and discharges
IREF and NBIAS, so that every mirror turns off. OUT is then undriven and settles where the load
leaves it. The supply current 10 us after IREF falls from 10 uA to zero is given in the table
below for both modes. While the reference is missing, the slow-mode compensation capacitor of the
gate-line follower is cut off IREF and keeps its charge. When the reference returns, it lifts IREF
against the discharge devices and the detector lets go. The table gives the time until OUT is back
within 0.4 mV, for IREF returning after 10 us away with the supply up (at most 389 ns in slow mode
and 157 ns in fast mode on the extracted core, in the .ci/run of commit 5e34ae5) and for IREF
arriving 20 us after a 10 us supply ramp. In that second case slow mode takes up to 682 ns, over
the project's 400 ns row, which stays open: the slow-mode capacitor is empty at power-up and OUT,
which the supply ramp leaves near 1.2 V, must slew back in slow mode. Fast mode takes at most
186 ns, so a system that brings up the reference late and needs the buffer sooner should start in
fast mode. In normal operation the detector's pull-up draws 0.6 to 0.8 uA (schematic operating
point in slow mode at tt, slow_cold and fast_hot), which the supply current rows include.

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
show typ only. Offset sigma is taken over 30 fixed-seed mismatch samples at tt, and the
saturation margin is the least over 10 fixed-seed mismatch samples at each corner.

The table names the run that made it. The extracted netlist is the one that Magic extracts from
the drawn core with its wiring capacitance, and signoff's own tables call it configured.

<!-- tables: begin, written by doc/datasheet.py -->
From the extracted netlist, signoff run signoff/frelto.toml on commit 5e34ae5:

| Parameter | Conditions | Min | Typ | Max | Unit | Corners |
|---|---|---|---|---|---|---|
| Settling to 0.1%, 0.25 to 0.65 V | fast mode | 16.2 | 20.8 | 29.6 | ns | 5 |
| Settling to 0.1%, 0.25 to 0.65 V | slow mode | 109.9 | 124.1 | 158.6 | ns | 5 |
| Open-loop gain | fast mode | 85.7 | 88.9 | 90.6 | dB | 5 |
| Open-loop gain | slow mode | 91.9 | 101.4 | 104.0 | dB | 5 |
| Phase margin | fast mode | 70.7 | 78.0 | 85.9 | deg | 5 |
| Phase margin | slow mode | 76.6 | 80.5 | 84.5 | deg | 5 |
| Output noise, 10 kHz to 1 GHz | fast mode | 147.4 | 161.4 | 188.2 | uV | 5 |
| Input noise density at 1 MHz | fast mode | 9.64 | 10.93 | 13.73 | nV/rtHz | 5 |
| Input offset sigma, 30 samples | fast mode |  | 1.51 |  | mV | tt |
| Input offset sigma, 30 samples | slow mode |  | 1.68 |  | mV | tt |
| Supply current | fast mode | 935.2 | 968.6 | 1000.4 | uA | 5 |
| Supply current | slow mode | 129.6 | 136.5 | 145.9 | uA | 5 |
| Supply current | MODE open |  | 136.5 |  | uA | tt |
| Supply rejection at 1 kHz | fast mode | 80.4 | 94.8 | 96.5 | dB | 5 |
| Supply rejection at 1 kHz | slow mode | 81.5 | 86.4 | 87.1 | dB | 5 |
| Supply rejection at 1 MHz | fast mode | 38.9 | 41.3 | 42.9 | dB | 5 |
| Supply rejection at 1 MHz | slow mode | 24.1 | 27.0 | 29.0 | dB | 5 |
| Recovery after a mode change | slow to fast, to 0.1% | 49.0 | 55.3 | 71.8 | ns | 5 |
| Recovery after a mode change | fast to slow, to 0.4 mV | 80.4 | 95.3 | 126.4 | ns | 5 |
| Output error after a 1 us supply ramp | fast mode | 0.001 | 0.011 | 0.055 | mV | 5 |
| Output error after a 1 us supply ramp | slow mode | 0.002 | 0.009 | 0.047 | mV | 5 |
| IREF overshoot after a 10% reference step | fast mode | 0.04 | 0.06 | 0.10 | % | 5 |
| IREF overshoot after a 10% reference step | slow mode | 0.00 | 0.00 | 0.00 | % | 5 |
| Model bandwidth against the transistors | fast mode | 2.3 | 3.9 | 14.2 | % | 5 |
| Model bandwidth against the transistors | slow mode | 2.0 | 8.1 | 12.4 | % | 5 |
| Supply current 10 us after IREF is removed | fast mode | 0.032 | 0.037 | 0.069 | uA | 5 |
| Supply current 10 us after IREF is removed | slow mode | 0.028 | 0.033 | 0.064 | uA | 5 |
| Recovery to 0.4 mV after IREF returns from 10 us away | fast mode | 135.4 | 143.7 | 156.8 | ns | 5 |
| Recovery to 0.4 mV after IREF returns from 10 us away | slow mode | 293.9 | 333.1 | 388.6 | ns | 5 |
| Recovery to 0.4 mV after IREF arrives 20 us after the supply | fast mode | 143.7 | 164.6 | 186.3 | ns | 5 |
| Recovery to 0.4 mV after IREF arrives 20 us after the supply | slow mode | 518.4 | 583.5 | 681.6 | ns | 5 |

Area: 17326 um2, the bounding box of the drawn core.

From the schematic with its estimated wire loads, signoff run signoff/frelto_schematic.toml on commit 5e34ae5:

| Parameter | Conditions | Min | Typ | Max | Unit | Corners |
|---|---|---|---|---|---|---|
| Output noise, 10 kHz to 1 GHz | fast mode | 159.1 | 175.0 | 204.5 | uV | 5 |
| Input offset sigma, 30 samples | fast mode |  | 1.62 |  | mV | tt |
| Input offset sigma, 30 samples | slow mode |  | 1.63 |  | mV | tt |
| Supply current | fast mode |  | 968.6 |  | uA | tt |
| Supply current | slow mode |  | 136.5 |  | uA | tt |
| Least vds - vdsat, summing branches and tail | fast mode | 62.6 | 75.1 | 85.6 | mV | 5 |
| Least vds - vdsat, summing branches and tail | slow mode | 56.7 | 59.3 | 62.8 | mV | 5 |
| Model slew rate | fast mode | 46.7 | 51.4 | 57.0 | V/us | 5 |
| Least input-pair source-drain voltage | through both mode changes | 395 | 660 | 842 | mV | 5 |

The model against the transistors on the extracted netlist at 0.45 V, signoff run signoff/frelto.toml on commit 5e34ae5:

| Corner | Mode | Bandwidth (MHz) | Model (MHz) | Error (%) | Gain (dB) | Model (dB) | Noise (uV) | Model (uV) | Model slew (V/us) |
|---|---|---|---|---|---|---|---|---|---|
| tt | fast | 81.1 | 77.9 | 3.9 | 95.4 | 95.3 | 161.4 | 96.7 | 48.4 |
| tt | slow | 13.7 | 14.9 | 8.1 | 104.2 | 102.1 | 146.5 | 105.6 | 6.2 |
| slow_cold | fast | 73.0 | 74.6 | 2.3 | 94.7 | 95.0 | 147.4 | 85.7 | 44.2 |
| slow_cold | slow | 13.5 | 14.9 | 10.1 | 101.8 | 102.1 | 132.4 | 93.2 | 5.7 |
| slow_hot | fast | 52.7 | 56.9 | 8.0 | 94.6 | 94.7 | 188.1 | 104.9 | 44.6 |
| slow_hot | slow | 9.0 | 10.2 | 12.4 | 101.3 | 101.1 | 163.1 | 114.9 | 5.7 |
| fast_cold | fast | 112.5 | 96.5 | 14.2 | 96.2 | 95.0 | 153.0 | 94.5 | 53.0 |
| fast_cold | slow | 18.9 | 19.2 | 2.0 | 113.6 | 102.1 | 142.3 | 103.7 | 6.8 |
| fast_hot | fast | 82.3 | 74.1 | 10.0 | 95.7 | 93.5 | 188.2 | 116.7 | 53.4 |
| fast_hot | slow | 12.6 | 13.3 | 5.4 | 96.4 | 99.5 | 171.7 | 129.3 | 6.9 |
<!-- tables: end -->

Slow mode draws up to 145.9 uA (fast_cold) and fast mode up to 1000.4 uA (fast_hot) over the
corners. The specification gives the supply current at the typical corner only. The supply
current rows hold the bias-loss detector's pull-up, and the row with IREF removed holds about 4 nA
that the simulator's 1e12 ohm node shunts (the spice options in signoff/project.toml) draw
themselves.

## Curves

The curves come from the same extracted run as the tables, at tt. The offset histogram comes from
200 mismatch samples a mode of the schematic at tt, made by `make mismatch` on commit 9d7d52d with
no uncommitted change in circuits/, benches/ or layout/ (doc/corners.md, Mismatch at tt). The bias
bank and the detector have changed since, and the histogram has not been redrawn; the tables give
the offset sigma of 30 samples of the current circuit.

![Settling of the 0.4 V step in both modes](settle.png)

![Loop gain and phase in fast mode](loop.png)

![Output noise density in fast mode](noise.png)

![Supply rejection in both modes](psrr.png)

![Input offset over 200 mismatch samples of the schematic, make mismatch on commit 9d7d52d](offset.png)

## Hand model

The hand model (model/) is part of the IP. It predicts the open-loop gain, the closed-loop
bandwidth, the slew rate and the output noise from the operating point of each corner, which its
own bench finds on the netlist being signed off. The model is compared with the transistors, and
the model_bw row holds its bandwidth within 20% of theirs at every corner in both modes on the
extracted netlist. The sizes came from the hand calculations in the device comments of circuits/,
which were written before the model was.

The bench writes each device's gm, gds and capacitances from the operating point to a file and
predicts from that file:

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

The core is drawn by layout/frelto.py with the kit's PCells, with the size and nets of every
device read from circuits/. The input pair is common-centroid in its own n-well tied to the tail,
and the folding sinks and the top mirror are interdigitated. The bias-loss detector and the
reference discharge sit in two short rows left of the input pair, and the bias capacitors lie over
the rows on the rails of their own supply. The box is 113.5 x 152.7 um; the area is given under
the tables above.

Each supply row has a rail under it on Metal3 and Metal5, over its tap strip, joined to the
TopMetal1 spine of its net by a via array. The current through every cut on the supply paths and
the drop from the pins to every device are measured on the drawn GDS by layout/supply.py, from the
device currents of the schematic at fast_hot in fast mode, because extraction gives capacitance
only. In the .ci/run of commit 5e34ae5 on a fresh clone the worst Via1 to Via4 cut carries 0.016 mA
against 0.2 mA, and the largest drop from a pin to a device contact is 1.08 mV at the maximum sheet
and cut resistances (0.65 mV typical) against 2 mV. doc/supply.md gives the drop to every row.
