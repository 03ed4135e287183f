# Design failures

Each entry is a failure met while building Frelto, with its cause and its fix. Figures are from
the schematic at tt (3.3 V, 27 C) in scratch runs of the same circuit and stimulus as the benches.

## Slow tail after the rising edge

- **Failure.** The first cut settled the rising 0.4 V step in 47 ns in fast mode and 427 ns in
  slow mode, against 40 ns and 400 ns. The falling edge took 24 ns and 92 ns. After the slew the
  output sat about 8 mV high for 20 ns before it settled.
- **Cause.** On the rising edge the left summing branch drops to 20 uA. The floating current
  source in that branch was a copy of the class-AB pair, whose PMOS alone wanted about 30 uA, so
  it went into triode and YL charged up to XL (0.8 V to 2.6 V). Back at 60 uA, YL could only
  discharge with the 29 uA that the PMOS left over, and meanwhile the top mirror passed 31 uA
  instead of 60, starving the output branch.
- **Fix.** The left floating source keeps the class-AB pair's densities but passes 10 uA in the
  PMOS and 50 uA in the NMOS. The PMOS then stays below the 20 uA that the branch keeps while
  slewing and YL only moves by a Vgs step. Settling became 24 ns and 21 ns in fast mode and
  138 ns and 74 ns in slow mode.

## Slow-mode currents 21% high

- **Failure.** In slow mode the sinks carried 15.1 uA instead of 12.5 uA and the supply current
  was 101 uA instead of about 85 uA.
- **Cause.** The reference diode had one cascode for all eight units. It carries the whole
  10 uA in both modes, so in slow mode it ran at eight times the density of the folding
  cascodes, its Vgs was about 75 mV higher, and the units sat at 50 mV drain voltage in triode.
- **Fix.** Every unit has its own cascode and is switched at the top, so the cascode density
  scales with the unit current. The sinks now carry 12.5 uA and the supply current is 85 uA.

## Bias lines that could rest at zero current

- **Failure.** Found on reading the first netlist, before it was simulated: the NCAS line was
  fed from PBIAS, and the PBIAS branch has its NMOS cascode on NCAS. Both lines at rest with no
  current is a valid solution, and nothing in the bank would leave it.
- **Cause.** Two bias lines depended on each other in a loop, which makes the bank self-biased
  with no start-up circuit.
- **Fix.** NCAS is built from IREF alone, through an uncascoded NMOS unit and its own PMOS
  diode. Every line now follows from IREF without a loop.

## Slow-mode cascode levels

- **Failure.** In slow mode the output-side sink had 9 mV of vds - vdsat and the top device
  35 mV (openloop bench, schematic, tt, fast=0). Holding the cascode levels at their fast-mode
  values instead gave the NMOS and PMOS cascodes -78 mV and -57 mV at fast_hot in slow mode
  (openloop bench in the first whole signoff run).
- **Cause.** NCAS and PCAS come from diodes fed by one bias unit, so their currents fell eightfold
  with the mode and the levels fell further than the folding nodes could afford. Held at the
  fast levels, they left too little room between the cascode drains (GN, GP) and the folding
  nodes once the thresholds dropped at ff and 110 C.
- **Fix.** In slow mode about 3 uA more joins each level diode (xnc_slow, xpc_slow), a width
  chosen by sweeping 15, 20, 25, 30 and 70 um over the five corners. The smallest slow-mode
  margin is now 55 mV (sink at slow_hot) and the fast-mode margins are unchanged.

## Input noise density over the stretch row

- **Failure.** 20.0 nV/rtHz at 1 MHz at slow_hot and 15.9 at tt in fast mode, against 15.
- **Cause.** The folding sinks and the top mirror add their channel noise to the pair's, and the
  sinks have too little headroom to be degenerated.
- **Fix.** The first stage and the class-AB control were doubled at the same densities, with Cc
  doubled. The density is now 14.6 nV/rtHz at slow_hot and 11.7 at tt.

## Top cascode margin at fast_hot in slow mode

- **Failure.** xpcas_left kept 13.8 mV of vds - vdsat at fast_hot in slow mode with the diode-set
  PCAS line. Top device and cascode together had only about 150 mV to share there.
- **Attempt 1.** A self-cascode replica of the top mirror, with the top copy (3, 6 or 12 um wide,
  L 0.5 or 1 um) in triode under a cascode copy at the cascodes' own density. Every top and sink
  margin went negative, and more so as the copy widened, because a cascode copy at the same
  density sets almost no vds across the top device.
- **Attempt 2.** The same cell with a narrow top copy (1 um, L 2 um). Slow mode was good at tt, but
  xpcas_left fell to -81 mV at fast_hot in slow mode and to -188 mV at tt in fast mode, because
  the copy went into strong inversion at eight times the current while the top devices did not.
- **Attempt 3, the fix.** A wide-swing cell of the usual form: the top copy at the top devices'
  density (0.3 uA/um2) and the cascode copy at 14 times the cascodes' density, the NCAS cell alike
  (7.5 times). Alone it left the top devices and sinks at -12 to +3 mV in slow mode, where weak
  inversion gives little extra Vgs for the extra density, so 2 to 3 uA joins each cell in slow
  mode (xpc_slow 18 um, xnc_slow 30 um, swept from 8 to 50 um). The least margin is now 54.2 mV
  (tail, slow_hot, slow mode) over the servo grid at the five corners in both modes (margins
  bench, schematic).

## Slow-to-fast recovery after the first stage was doubled

- **Failure.** 105 to 140 ns against the 100 ns stretch row (modeswitch bench, schematic). IREF
  alone charged about 1.5 pF of gate line with what was left of 10 uA, and it rose for 100 ns.
- **Attempt 1.** A follower from IREF onto the gate line in fast mode only, with a switch tying
  the line to IREF in slow mode. Recovery grew to 169 ns at tt, because IREF had to rise by the
  follower's whole Vgs (0.9 V) at each change.
- **Attempt 2.** The follower on in both modes with one capacitor on IREF. 0.94 pF gave 97 ns
  and 4.6% overshoot on a reference step in slow mode, and 0.3 to 0.6 pF gave 73 to 82 ns but
  21 to 49% overshoot, because the follower runs at 10 uA in slow mode and its pole falls.
- **Fix.** 0.3 pF on IREF in both modes and 0.9 pF more switched in for slow mode only, so the
  extra capacitor is off the line at a slow-to-fast change. Recovery is 63 to 84 ns and the
  overshoot at most 1.2% over the five corners.

## Operating point lost with the switched capacitor

- **Failure.** The servo left OUT at the rail at fast_cold and slow_cold in fast mode (margins
  bench), and one offset sample at fast_hot found no operating point.
- **Cause.** In fast mode the switched capacitor's plate is held only by an off switch, so its
  node floats at DC. Newton, gmin and source stepping all failed, and the transient operating
  point that ngspice falls back on left the servo at the rail.
- **Fix.** A long, narrow NMOS that is always on (about 250 kohm, 0.3/20 um) ties the plate to
  IREF. It keeps the node defined and the plate at IREF's level, so reconnecting it at a
  fast-to-slow change gives no kick. Raising gminsteps and srcsteps instead made every run fail.

## Mode-switch charge on GP and GN

- **Failure.** Up to 209 mV at OUT at either mode change, partly from the gates of the nulling
  resistor switches in the first 3 ns.
- **Fix, in part.** Half-size dummies on GP and GN, switched in the opposite phase. At tt the
  slow-to-fast excursion fell from 112 to 98 mV, while the fast-to-slow one rose from 101 to
  158 mV, where the bias lines dominate (IREF dips from 1.55 to 1.14 V and NCAS rises by 0.28 V).
  The dummies were kept for the stretch direction. Both excursions are printed by the
  modeswitch bench.

## Model bandwidth 19% low

- **Failure.** The first cut of the hand model, with the folding-node and mirror poles lumped into
  its second pole, gave a closed-loop bandwidth of 66.5 MHz in fast mode against 81.7 MHz from
  the transistors (schematic, tt, a signoff sim run of the model bench on a scratch configuration
  with the same cell), 18.6% low against a limit of 20%. Its phase margin was
  83.5 deg against 75 deg from the loop bench, at the same crossover (59.5 and 60 MHz). Without
  the lumped poles it read 57.9 MHz, 29% low.
- **Cause.** The model had no pole for the nulling resistors. C1, which holds the gates of the
  output devices, is 1.35 pF against 3.1 pF of Miller capacitance, so the pole of Rz with C1
  sits at 290 MHz, next to the 190 MHz zero that the model counted in full.
- **Fix.** The model keeps a third pole at 1/(Rz C1). It now reads 82.2 MHz (0.5% off) and
  72.3 deg. Lumped into the second pole instead, the same time constant gave 70.2 MHz, since it
  then also lowered the crossover. On the extracted netlist the model is now within 12.8% at
  every corner in both modes (fast_cold, fast mode), in `signoff run signoff/frelto.toml` of CI
  on commit afd4d6f.
