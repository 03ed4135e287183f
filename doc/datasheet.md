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
recovers as given below. CHOP is driven from a rail-to-rail logic output (the benches drive it
through 1 kohm with 1 ns edges). Held at either rail, Frelto meets every row below, and the rows
marked CHOP high give the figures of the cross phase.

## Off state

Removing the reference powers the buffer down. A bias-loss detector senses the mirror gate line
NBIAS; once the line has decayed with IREF gone, it pulls the gates of both output devices and
of the class-AB pair to their off rails (GP and VBP to VDD, GN and VBN to VSS) and discharges
IREF and NBIAS, so that every mirror turns off. OUT is then undriven and settles where the load
leaves it. The supply current 10 us after IREF falls from 10 uA to zero is given in the table
below for both modes. While the reference is missing, the slow-mode compensation capacitor of the
gate-line follower is cut off IREF and keeps its charge. When the reference returns, it lifts IREF
against the discharge devices and the detector lets go. The table gives the time until OUT is back
within 0.4 mV, for IREF returning after 10 us away with the supply up (at most 396.7 ns in slow
mode and 159.6 ns in fast mode on the extracted core, in the .ci/run of commit c255e8e) and for IREF
arriving 20 us after a 10 us supply ramp. In that second case slow mode takes up to 661.7 ns, over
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
From the extracted netlist, signoff run signoff/frelto.toml on commit c255e8e:

| Parameter | Conditions | Min | Typ | Max | Unit | Corners |
|---|---|---|---|---|---|---|
| Settling to 0.1%, 0.25 to 0.65 V | fast mode | 19.3 | 25.7 | 31.9 | ns | 5 |
| Settling to 0.1%, 0.25 to 0.65 V | slow mode | 145.8 | 169.7 | 207.7 | ns | 5 |
| Open-loop gain | fast mode | 86.7 | 91.7 | 93.0 | dB | 5 |
| Open-loop gain | slow mode | 93.9 | 103.9 | 103.9 | dB | 5 |
| Phase margin | fast mode | 66.0 | 73.3 | 81.1 | deg | 5 |
| Phase margin | slow mode | 68.9 | 73.0 | 77.4 | deg | 5 |
| Output noise, 10 kHz to 1 GHz | fast mode | 186.4 | 206.8 | 243.6 | uV | 5 |
| Input noise density at 1 MHz | fast mode | 9.56 | 10.85 | 13.68 | nV/rtHz | 5 |
| Input offset sigma, 30 samples | fast mode |  | 1.55 |  | mV | tt |
| Input offset sigma, 30 samples | slow mode |  | 1.76 |  | mV | tt |
| Supply current | fast mode | 917.1 | 959.4 | 1002.2 | uA | 5 |
| Supply current | slow mode | 127.9 | 136.7 | 147.3 | uA | 5 |
| Supply current | MODE and CHOP open |  | 136.7 |  | uA | tt |
| Supply rejection at 1 kHz | fast mode | 95.8 | 97.5 | 98.9 | dB | 5 |
| Supply rejection at 1 kHz | slow mode | 81.4 | 86.1 | 87.4 | dB | 5 |
| Supply rejection at 1 MHz | fast mode | 38.0 | 40.4 | 42.1 | dB | 5 |
| Supply rejection at 1 MHz | slow mode | 23.2 | 26.2 | 28.2 | dB | 5 |
| Recovery after a mode change | slow to fast, to 0.1% | 62.1 | 66.9 | 82.2 | ns | 5 |
| Recovery after a mode change | fast to slow, to 0.4 mV | 99.5 | 120.5 | 163.7 | ns | 5 |
| Output error after a 1 us supply ramp | fast mode | 0.000 | 0.004 | 0.011 | mV | 5 |
| Output error after a 1 us supply ramp | slow mode | 0.000 | 0.000 | 0.007 | mV | 5 |
| IREF overshoot after a 10% reference step | fast mode | 0.03 | 0.06 | 0.10 | % | 5 |
| IREF overshoot after a 10% reference step | slow mode | 0.00 | 0.00 | 0.00 | % | 5 |
| Model bandwidth against the transistors | fast mode | 4.7 | 9.0 | 10.8 | % | 5 |
| Model bandwidth against the transistors | slow mode | 2.7 | 7.4 | 13.0 | % | 5 |
| Supply current 10 us after IREF is removed | fast mode | 0.035 | 0.040 | 0.081 | uA | 5 |
| Supply current 10 us after IREF is removed | slow mode | 0.032 | 0.037 | 0.075 | uA | 5 |
| Recovery to 0.4 mV after IREF returns from 10 us away | fast mode | 135.3 | 144.0 | 159.6 | ns | 5 |
| Recovery to 0.4 mV after IREF returns from 10 us away | slow mode | 309.5 | 341.6 | 396.7 | ns | 5 |
| Recovery to 0.4 mV after IREF arrives 20 us after the supply | fast mode | 148.1 | 162.8 | 185.8 | ns | 5 |
| Recovery to 0.4 mV after IREF arrives 20 us after the supply | slow mode | 519.9 | 560.6 | 661.7 | ns | 5 |
| Settling to 0.1%, CHOP high | fast mode | 19.3 | 25.7 | 31.9 | ns | 5 |
| Settling to 0.1%, CHOP high | slow mode | 146.0 | 169.8 | 207.5 | ns | 5 |
| Open-loop gain, CHOP high | fast mode | 86.7 | 91.7 | 93.0 | dB | 5 |
| Open-loop gain, CHOP high | slow mode | 93.9 | 103.9 | 103.9 | dB | 5 |
| Phase margin, CHOP high | fast mode | 66.3 | 73.6 | 81.4 | deg | 5 |
| Phase margin, CHOP high | slow mode | 69.1 | 73.2 | 77.7 | deg | 5 |
| Settling to 20 uV after a CHOP edge | fast mode | 25.6 | 32.4 | 44.9 | ns | 5 |
| Settling to 20 uV after a CHOP edge | slow mode | 119.9 | 119.9 | 180.3 | ns | 5 |
| Error of a pair of conversions at 0.45 V | fast mode | 0.24 | 3.77 | 10.99 | uV | 5 |
| Error of a pair of conversions at 0.45 V | slow mode | 0.44 | 0.44 | 6.66 | uV | 5 |
| Supply current added by CHOP toggled at 1 MHz | fast mode | 5.48 | 6.78 | 8.26 | uA | 5 |

Area: 21262 um2, the bounding box of the drawn core.

From the schematic with its estimated wire loads, signoff run signoff/frelto_schematic.toml on commit c255e8e:

| Parameter | Conditions | Min | Typ | Max | Unit | Corners |
|---|---|---|---|---|---|---|
| Output noise, 10 kHz to 1 GHz | fast mode | 192.9 | 214.8 | 253.6 | uV | 5 |
| Input offset sigma, 30 samples | fast mode |  | 2.39 |  | mV | tt |
| Input offset sigma, 30 samples | slow mode |  | 2.39 |  | mV | tt |
| Supply current | fast mode |  | 959.4 |  | uA | tt |
| Supply current | slow mode |  | 136.6 |  | uA | tt |
| Least vds - vdsat, summing branches and tail | fast mode | 63.5 | 76.2 | 94.0 | mV | 5 |
| Least vds - vdsat, summing branches and tail | slow mode | 58.0 | 62.2 | 67.2 | mV | 5 |
| Model slew rate | fast mode | 42.5 | 46.7 | 51.9 | V/us | 5 |
| Least input-pair source-drain voltage | through both mode changes | 425 | 673 | 836 | mV | 5 |
| Residual offset sigma after pairing, 30 samples | fast mode |  | 4.61 |  | uV | tt |
| Residual offset sigma after pairing, 30 samples | slow mode |  | 1.98 |  | uV | tt |
| Settling to 20 uV after a CHOP edge, 30 samples | fast mode |  | 24.5 |  | ns | tt |
| Settling to 20 uV after a CHOP edge, 30 samples | slow mode |  | 97.4 |  | ns | tt |

The model against the transistors on the extracted netlist at 0.45 V, signoff run signoff/frelto.toml on commit c255e8e:

| Corner | Mode | Bandwidth (MHz) | Model (MHz) | Error (%) | Gain (dB) | Model (dB) | Noise (uV) | Model (uV) | Model slew (V/us) |
|---|---|---|---|---|---|---|---|---|---|
| tt | fast | 79.6 | 72.4 | 9.0 | 98.0 | 98.2 | 206.8 | 91.2 | 44.2 |
| tt | slow | 13.5 | 14.5 | 7.4 | 106.3 | 105.3 | 183.8 | 102.6 | 5.7 |
| slow_cold | fast | 75.7 | 71.0 | 6.2 | 97.6 | 97.9 | 186.4 | 81.7 | 40.4 |
| slow_cold | slow | 13.5 | 14.6 | 8.3 | 104.7 | 104.9 | 161.8 | 90.8 | 5.2 |
| slow_hot | fast | 58.9 | 56.1 | 4.7 | 96.7 | 97.0 | 239.9 | 101.7 | 40.7 |
| slow_hot | slow | 9.0 | 10.1 | 13.0 | 103.3 | 103.7 | 198.4 | 113.2 | 5.2 |
| fast_cold | fast | 96.1 | 86.3 | 10.2 | 98.4 | 98.3 | 198.4 | 87.6 | 48.6 |
| fast_cold | slow | 17.8 | 18.2 | 2.7 | 122.3 | 106.0 | 184.8 | 99.4 | 6.2 |
| fast_hot | fast | 75.7 | 67.5 | 10.8 | 95.5 | 95.4 | 243.6 | 109.0 | 48.9 |
| fast_hot | slow | 12.1 | 12.8 | 5.8 | 106.5 | 102.2 | 220.2 | 125.1 | 6.3 |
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
offset reaches the input divided by the first stage's gain. frelto_chop drives two overlapping
phases, so no cascode drain is ever left open.

The figures of the precision range, from CI's run of commit c255e8e unless a row says otherwise:

| Figure | Fast mode | Slow mode | Netlist and run |
|---|---|---|---|
| Residual offset sigma after pairing, 30 samples at tt, 50 ohm source | 4.61 uV | 1.98 uV | schematic, residual_uv row |
| Same, 10 kohm source | 4.61 uV | 1.98 uV | schematic, `signoff sim signoff/frelto_schematic.toml chop_offset --corner tt --at fast=1,0 --at source_ohm=10000 --samples 30` on commit c255e8e |
| Error of a pair of conversions at 0.45 V, worst corner | 10.99 uV (slow_cold) | 6.66 uV | extracted, pair_error row |
| Settling to 20 uV after a CHOP edge, worst corner | 44.9 ns (slow_hot) | 180.3 ns (slow_hot) | extracted, t_chop rows |
| Same, worst of 30 samples at tt | 24.5 ns | 97.4 ns | schematic, t_chop sample rows |
| Supply current added by CHOP toggled at 1 MHz | 6.78 uA at tt, 5.48 to 8.26 uA over the corners | | extracted, chop_settle bench |
| Overlap of the two phases | 0.20 ns (fast_cold) to 0.45 ns (slow_hot) | | schematic, a scratch probe deck on the decode of commit 539d48c, unchanged since |
| Added area | 3,936 um2 (21,262 against 17,326 um2) | | drawn core |

For comparison, the untrimmed offset sigma with CHOP held is 1.55 to 1.76 mV on the extracted core
and 2.39 mV on the schematic (the offset rows above).

Each CHOP edge moves OUT by about 0.1 V for a nanosecond or two, because the channel charge of the
leg switches lands on GP, GN, XL and YL, and the loop then settles it. The curve shows OUT after a
falling edge. At slow_hot in fast mode the extracted core takes 44.9 ns to come within 20 uV, over
the 40 ns of its row, which stays open in signoff/pending; the schematic takes 34.8 ns. A system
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
columns. The decode fills the ends of both rows that run on into the capacitor column. The box is
115.2 x 184.5 um; the area is given under the tables above, 3,936 um2 more than the core without the
choppers (17,326 um2, commit 5e34ae5).

Each supply row has a rail under it on Metal3 and Metal5, over its tap strip, joined to the
TopMetal1 spine of its net by a via array. The current through every cut on the supply paths and
the drop from the pins to every device are measured on the drawn GDS by layout/supply.py, from the
device currents of the schematic at fast_hot in fast mode, because extraction gives capacitance
only. In the .ci/run of commit c255e8e on a fresh clone the worst Via1 to Via4 cut carries 0.0165 mA
against 0.2 mA, and the largest drop from a pin to a device contact is 1.23 mV at the maximum sheet
and cut resistances (0.76 mV typical) against 2 mV. doc/supply.md gives the drop to every row.
