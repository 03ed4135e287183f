# Frelto datasheet

Frelto is a two-speed class-AB buffer with a rail-to-rail output on the thick-oxide devices of IHP
SG13G2. In unity gain it drives the 2 pF sampling capacitor of a 10-bit SAR ADC from a divided
core-supply sense node. Fast mode settles a 0.4 V step to 0.1% within 40 ns for DVFS transitions.
Slow mode runs every bias current at one eighth, for background monitoring, and is selected by a
static pin.

The amplifier has two stages. A PMOS-input folded cascode drives a Monticelli floating class-AB
control, which sets the quiescent current of a common-source push-pull output stage. The NMOS of
the floating pair is cascoded, so that it never holds the whole span between the output gates.
Miller capacitors with switched nulling resistors compensate it in both modes. One switch at the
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
recovers as given below. CHOP is driven from a rail-to-rail logic output (the benches drive it
through 1 kohm with 1 ns edges). Held at either rail, Frelto meets every row of the specification
below, and the rows marked CHOP high give the figures of the cross phase.

## Off state

Removing the reference powers the buffer down. A bias-loss detector senses the mirror gate line
NBIAS; once the line has decayed with IREF gone, it pulls the gates of both output devices and
of the class-AB pair to their off rails (GP and VBP to VDD, GN and VBN to VSS) and discharges
IREF and NBIAS, so that every mirror turns off. OUT is then undriven and settles where the load
leaves it. The supply current 10 us after IREF falls from 10 uA to zero is given in the table
below for both modes. While the reference is missing, the slow-mode compensation capacitor of the
gate-line follower is cut off IREF and keeps its charge. When the reference returns, it lifts IREF
against the discharge devices and the detector lets go. The table gives the time until OUT is back
within 0.4 mV, for IREF returning after 10 us away with the supply up (at most 396.3 ns in slow
mode and 160.2 ns in fast mode on the extracted core, in the .ci/run of commit 26019dc) and for IREF
arriving 20 us after a 10 us supply ramp. In that second case slow mode takes up to 663.0 ns, over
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
From the extracted netlist, signoff run signoff/frelto.toml on commit 26019dc:

| Parameter | Conditions | Min | Typ | Max | Unit | Corners |
|---|---|---|---|---|---|---|
| Settling to 0.1%, 0.25 to 0.65 V | fast mode | 21.7 | 29.7 | 31.9 | ns | 5 |
| Settling to 0.1%, 0.25 to 0.65 V | slow mode | 185.1 | 193.1 | 241.4 | ns | 5 |
| Open-loop gain | fast mode | 85.5 | 90.8 | 91.6 | dB | 5 |
| Open-loop gain | slow mode | 97.1 | 101.0 | 101.9 | dB | 5 |
| Phase margin | fast mode | 65.4 | 72.9 | 81.1 | deg | 5 |
| Phase margin | slow mode | 67.1 | 71.7 | 76.9 | deg | 5 |
| Output noise, 10 kHz to 1 GHz | fast mode | 188.6 | 211.4 | 251.1 | uV | 5 |
| Input noise density at 1 MHz | fast mode | 9.56 | 10.85 | 13.68 | nV/rtHz | 5 |
| Input offset sigma, 30 samples | fast mode |  | 1.48 |  | mV | tt |
| Input offset sigma, 30 samples | slow mode |  | 1.65 |  | mV | tt |
| Supply current | fast mode | 915.0 | 965.3 | 1023.1 | uA | 5 |
| Supply current | slow mode | 125.0 | 134.1 | 144.3 | uA | 5 |
| Supply current | MODE and CHOP open |  | 134.1 |  | uA | tt |
| Supply rejection at 1 kHz | fast mode | 94.2 | 97.2 | 98.3 | dB | 5 |
| Supply rejection at 1 kHz | slow mode | 83.1 | 86.1 | 88.0 | dB | 5 |
| Supply rejection at 1 MHz | fast mode | 38.0 | 40.4 | 42.1 | dB | 5 |
| Supply rejection at 1 MHz | slow mode | 23.2 | 26.1 | 28.1 | dB | 5 |
| Recovery after a mode change | slow to fast, to 0.1% | 63.2 | 67.7 | 83.0 | ns | 5 |
| Recovery after a mode change | fast to slow, to 0.4 mV | 101.6 | 125.7 | 174.7 | ns | 5 |
| Output error after a 1 us supply ramp | fast mode | 0.000 | 0.003 | 0.014 | mV | 5 |
| Output error after a 1 us supply ramp | slow mode | 0.000 | 0.000 | 0.009 | mV | 5 |
| IREF overshoot after a 10% reference step | fast mode | 0.03 | 0.06 | 0.10 | % | 5 |
| IREF overshoot after a 10% reference step | slow mode | 0.00 | 0.00 | 0.00 | % | 5 |
| Model bandwidth against the transistors | fast mode | 4.2 | 9.0 | 9.9 | % | 5 |
| Model bandwidth against the transistors | slow mode | 1.5 | 5.9 | 12.2 | % | 5 |
| Supply current 10 us after IREF is removed | fast mode | 0.035 | 0.041 | 0.081 | uA | 5 |
| Supply current 10 us after IREF is removed | slow mode | 0.032 | 0.037 | 0.075 | uA | 5 |
| Recovery to 0.4 mV after IREF returns from 10 us away | fast mode | 138.6 | 144.5 | 160.2 | ns | 5 |
| Recovery to 0.4 mV after IREF returns from 10 us away | slow mode | 314.1 | 345.8 | 396.3 | ns | 5 |
| Recovery to 0.4 mV after IREF arrives 20 us after the supply | fast mode | 148.7 | 162.7 | 186.1 | ns | 5 |
| Recovery to 0.4 mV after IREF arrives 20 us after the supply | slow mode | 527.3 | 562.7 | 663.0 | ns | 5 |
| Settling to 0.1%, CHOP high | fast mode | 21.7 | 29.7 | 32.0 | ns | 5 |
| Settling to 0.1%, CHOP high | slow mode | 184.0 | 193.4 | 241.4 | ns | 5 |
| Open-loop gain, CHOP high | fast mode | 85.5 | 90.8 | 91.6 | dB | 5 |
| Open-loop gain, CHOP high | slow mode | 97.1 | 101.0 | 101.9 | dB | 5 |
| Phase margin, CHOP high | fast mode | 65.7 | 73.3 | 81.5 | deg | 5 |
| Phase margin, CHOP high | slow mode | 67.4 | 72.0 | 77.2 | deg | 5 |
| Settling to 20 uV after a CHOP edge | fast mode | 25.6 | 32.1 | 44.8 | ns | 5 |
| Settling to 20 uV after a CHOP edge | slow mode | 115.8 | 140.3 | 176.1 | ns | 5 |
| Error of a pair of conversions at 0.45 V | fast mode | 0.29 | 3.24 | 14.06 | uV | 5 |
| Error of a pair of conversions at 0.45 V | slow mode | 0.10 | 0.10 | 9.36 | uV | 5 |
| Supply current added by CHOP toggled at 1 MHz | fast mode | 5.46 | 6.76 | 8.22 | uA | 5 |

Area: 22111 um2, the bounding box of the drawn core.

From the schematic with its estimated wire loads, signoff run signoff/frelto_schematic.toml on commit 26019dc:

| Parameter | Conditions | Min | Typ | Max | Unit | Corners |
|---|---|---|---|---|---|---|
| Output noise, 10 kHz to 1 GHz | fast mode | 195.0 | 219.4 | 261.5 | uV | 5 |
| Input offset sigma, 30 samples | fast mode |  | 2.39 |  | mV | tt |
| Input offset sigma, 30 samples | slow mode |  | 2.39 |  | mV | tt |
| Supply current | fast mode |  | 965.4 |  | uA | tt |
| Supply current | slow mode |  | 134.1 |  | uA | tt |
| Least vds - vdsat, summing branches and tail | fast mode | 63.4 | 76.1 | 94.0 | mV | 5 |
| Least vds - vdsat, summing branches and tail | slow mode | 58.1 | 62.2 | 67.2 | mV | 5 |
| Model slew rate | fast mode | 42.5 | 46.7 | 51.9 | V/us | 5 |
| Least input-pair source-drain voltage | through both mode changes | 422 | 672 | 836 | mV | 5 |
| Residual offset sigma after pairing, 30 samples | fast mode |  | 4.70 |  | uV | tt |
| Residual offset sigma after pairing, 30 samples | slow mode |  | 2.77 |  | uV | tt |
| Settling to 20 uV after a CHOP edge, 30 samples | fast mode |  | 24.1 |  | ns | tt |
| Settling to 20 uV after a CHOP edge, 30 samples | slow mode |  | 116.8 |  | ns | tt |

The model against the transistors on the extracted netlist at 0.45 V, signoff run signoff/frelto.toml on commit 26019dc:

| Corner | Mode | Bandwidth (MHz) | Model (MHz) | Error (%) | Gain (dB) | Model (dB) | Noise (uV) | Model (uV) | Model slew (V/us) |
|---|---|---|---|---|---|---|---|---|---|
| tt | fast | 79.6 | 72.5 | 9.0 | 97.2 | 97.4 | 211.4 | 91.2 | 44.2 |
| tt | slow | 13.7 | 14.5 | 5.9 | 103.7 | 103.9 | 185.6 | 102.7 | 5.7 |
| slow_cold | fast | 76.4 | 71.0 | 7.2 | 96.6 | 96.9 | 188.6 | 81.7 | 40.4 |
| slow_cold | slow | 13.8 | 14.7 | 6.3 | 103.0 | 103.3 | 162.1 | 91.0 | 5.2 |
| slow_hot | fast | 58.6 | 56.1 | 4.2 | 96.1 | 96.4 | 246.1 | 101.7 | 40.7 |
| slow_hot | slow | 9.0 | 10.1 | 12.2 | 102.3 | 102.7 | 201.7 | 113.2 | 5.2 |
| fast_cold | fast | 95.9 | 86.3 | 9.9 | 97.2 | 97.5 | 203.0 | 87.6 | 48.5 |
| fast_cold | slow | 18.0 | 18.3 | 1.5 | 104.3 | 104.4 | 187.0 | 99.5 | 6.3 |
| fast_hot | fast | 74.9 | 67.6 | 9.8 | 94.8 | 95.1 | 251.1 | 109.1 | 48.8 |
| fast_hot | slow | 12.1 | 12.8 | 5.8 | 101.7 | 101.5 | 225.4 | 125.0 | 6.3 |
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

## Precision range

Background monitoring averages many conversions, and the average is then limited by the buffer's
offset (the offset rows above) and its flicker noise. In the precision range the first stage is
chopped in step with the ADC, and the monitor averages pairs of conversions:

- The ADC controller toggles CHOP once per conversion, just after its sampling switch opens, so the
  buffer settles in its new chop state before the next sample.
- Each pair of neighbouring conversions is averaged (or any even number of them). The first stage's
  offset appears at OUT with the sign of CHOP and cancels in the pair.
- Both conversions of a pair are taken in one mode and with a settled input. A mode change or a DVFS
  step between them breaks the pairing.

![Timing of the precision range (a drawing)](timing.png)

Three commutators swap every leg of the first stage: CH1 at the gates of the input pair, CH2 at the
drains of the NMOS cascodes against YL and GN, and CH3 at the drains of the PMOS cascodes against XL
and GP. The input pair, the folding sinks, both sets of cascodes and the top mirror therefore change
sides together. What stays outside is the floating source and the class-AB pair, which are copies of
each other so that the two legs see the same voltages and currents, and the output stage, whose
offset reaches the input divided by the first stage's gain. The output stage idles at about 320 uA
at tt with OUT at 0.45 V, where GP sits 5 mV above XL (operating point of the schematic in unity
gain). frelto_chop drives two overlapping
phases, so no cascode drain is ever left open.

The figures of the precision range, from CI's run of commit 26019dc unless a row says otherwise:

| Figure | Fast mode | Slow mode | Netlist and run |
|---|---|---|---|
| Residual offset sigma after pairing, 30 samples at tt, 50 ohm source | 4.70 uV | 2.77 uV | schematic, residual_uv row |
| Same, 10 kohm source | 4.70 uV | 2.77 uV | schematic, `signoff sim signoff/frelto_schematic.toml chop_offset --corner tt --at fast=1,0 --at source_ohm=10000 --samples 30` on commit 26019dc |
| Error of a pair of conversions at 0.45 V, worst corner | 14.06 uV (slow_cold) | 9.36 uV (fast_hot) | extracted, pair_error row |
| Settling to 20 uV after a CHOP edge, worst corner | 44.8 ns (slow_hot) | 176.1 ns (slow_hot) | extracted, t_chop rows |
| Same, worst of 30 samples at tt | 24.1 ns | 116.8 ns | schematic, t_chop sample rows |
| Supply current added by CHOP toggled at 1 MHz | 6.76 uA at tt, 5.46 to 8.22 uA over the corners | | extracted, chop_settle bench |
| Overlap of the two phases | 0.20 ns (fast_cold) to 0.45 ns (slow_hot) | | schematic, a scratch probe deck on the decode of commit 539d48c, unchanged since |
| Added area | 3,936 um2 (21,262 against 17,326 um2) | | drawn core, commit c255e8e against 5e34ae5 |

For comparison, the untrimmed offset sigma with CHOP held is 1.48 to 1.65 mV on the extracted core
and 2.39 mV on the schematic (the offset rows above).

Each CHOP edge moves OUT by about 0.1 V for a nanosecond or two, because the channel charge of the
leg switches lands on GP, GN, XL and YL, and the loop then settles it. The curve shows OUT after a
falling edge. At slow_hot in fast mode the extracted core takes 44.8 ns to come within 20 uV, over
the 40 ns of its row, which stays open in signoff/pending; the schematic takes 34.2 ns
(`signoff sim signoff/frelto_schematic.toml chop_settle --corner slow_hot --at fast=1` on commit
26019dc). A system
that runs the precision range in fast mode at the slow corner should leave 45 ns between a CHOP
edge and the next sample.

![OUT after a CHOP edge at tt](chop_settle.png)

A source of high impedance takes the charge that CH1 injects at every edge, and INP then recovers
through the source resistance. With 10 kohm the residual after pairing is the same to three
digits, because INP recovers through the input's capacitance of about a picofarad in some 10 ns and
each offset is read at the end of its phase. A source behind a large filter capacitor would collect the charge
of every edge with the same sign, which pairing does not cancel; no run covers that case.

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
  of the output stage, with GP and GN weighted by the split of the class-AB pair, which carries no
  signal current at DC, so GP moves about five times as far as GN;
- the closed-loop -3 dB bandwidth in unity gain, from two poles and the zero of the nulling
  resistors. The folding-node and mirror poles are lumped into the second pole, and the pole of
  the nulling resistance with the first-stage capacitance is kept as a third;
- the slew rate, the tail current over the Miller capacitance;
- the output noise from 10 kHz to 1 GHz, from the thermal noise 4kT gamma gm of the input pair,
  the folding sinks and the top mirror (gamma 2/3 in strong inversion, n/2 in weak), referred to
  the input by the DC gain and integrated through one pole at the closed-loop bandwidth.

The devices of each stage are found by their terminal nets, so the model reads the schematic and
the extracted netlist alike. The commutators' closed switches (CHOP low) join their two nets into
one node, and the capacitance of every switch is counted on the node it loads. The same run simulates the closed loop, the loop gain at 10 Hz and
the output noise of the transistors, and prints them beside the model's figures (last table
above). The model's noise holds channel thermal noise only, so it reads below .noise, which also
holds flicker noise and the noise of the bias lines and cascodes.

## Layout

![Layout of the drawn core](layout.png)

The core is drawn by layout/frelto.py with the kit's PCells, with the size and nets of every
device read from circuits/. The input pair is common-centroid in its own n-well tied to the tail,
and the folding sinks and the top mirror are interdigitated. The bias-loss detector and the
reference discharge sit in two short rows left of the input pair, and the bias capacitors lie over
the rows on the rails of their own supply. Two chopper rows carry the commutators and the CHOP
decode: nchop, under the input pair, holds CH2 over the NMOS cascodes and CH1 under the right end of
the pair, and pchop, over the PMOS cascodes, holds CH3. Each commutator is two PCells mirrored about
its middle, with a dummy finger at either end, and its two phases run on neighbouring tracks and
columns. The decode fills the ends of both rows that run on into the capacitor column. The NMOS of
the floating pair and of the floating source share a PCell with their cascodes in the sink rows,
which run 4.4 um past the other rows, and the N Miller capacitor stands right of them. The box is
119.8 x 184.5 um, and the area is given under the tables above.

Each supply row has a rail under it on Metal3 and Metal5, over its tap strip, joined to the
TopMetal1 spine of its net by a via array. The current through every cut on the supply paths and
the drop from the pins to every device are measured on the drawn GDS by layout/supply.py, from the
device currents of the schematic at fast_hot in fast mode, because extraction gives capacitance
only. In the .ci/run of commit 26019dc on a fresh clone the worst Via1 to Via4 cut carries 0.0174 mA
against 0.2 mA, and the largest drop from a pin to a device contact is 1.29 mV at the maximum sheet
and cut resistances (0.79 mV typical) against 2 mV. doc/supply.md gives the drop to every row.
