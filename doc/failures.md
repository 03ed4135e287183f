# Design failures

Each entry is a failure met while building Frelto, with its cause and its fix. Figures are from
the schematic at tt (3.3 V, 27 C) in scratch runs of the same circuit and stimulus as the benches,
unless an entry says otherwise. The first stage and the class-AB control were doubled in commit
4d90418, and every entry with figures from before that says so.

## Slow tail after the rising edge

These figures are of the first cut (commit 85aa906), before the doubling, so the branch and
floating-source currents below are half of today's.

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

These figures are of the first cut (commit 85aa906), before the doubling. The sinks are twice as
wide now and carry twice these currents.

- **Failure.** In slow mode the sinks carried 15.1 uA instead of 12.5 uA and the supply current
  was 101 uA instead of about 85 uA.
- **Cause.** The reference diode had one cascode for all eight units. It carries the whole
  10 uA in both modes, so in slow mode it ran at eight times the density of the folding
  cascodes, its Vgs was about 75 mV higher, and the units sat at 50 mV drain voltage in triode.
- **Fix.** Every unit has its own cascode and is switched at the top, so the cascode density
  scales with the unit current. The sinks now carry 12.5 uA and the supply current is 85 uA.

## Bias lines that could rest at zero current

This entry is of the first cut (commit 85aa906) and holds no figures. NCAS has since become a
wide-swing cell fed from NBIAS (Top cascode margin at fast_hot in slow mode, below), still with
no loop between the lines.

- **Failure.** Found on reading the first netlist, before it was simulated: the NCAS line was
  fed from PBIAS, and the PBIAS branch has its NMOS cascode on NCAS. Both lines at rest with no
  current is a valid solution, and nothing in the bank would leave it.
- **Cause.** Two bias lines depended on each other in a loop, which makes the bank self-biased
  with no start-up circuit.
- **Fix.** NCAS is built from IREF alone, through an uncascoded NMOS unit and its own PMOS
  diode. Every line now follows from IREF without a loop.

## Slow-mode cascode levels

These figures are of the first cut (commit 85aa906), before the doubling. The diode-set lines
described here were replaced in commit 3eeb62e by wide-swing cells, which have slow-mode
additions of their own.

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

The failure's figures are of the first cut (commit 85aa906), before the doubling, and those of
the fix are of the doubled circuit.

- **Failure.** 20.0 nV/rtHz at 1 MHz at slow_hot and 15.9 at tt in fast mode, against 15.
- **Cause.** The folding sinks and the top mirror add their channel noise to the pair's, and the
  sinks have too little headroom to be degenerated.
- **Fix.** The first stage and the class-AB control were doubled at the same densities, with Cc
  doubled. The density is now 14.6 nV/rtHz at slow_hot and 11.7 at tt.

## Top cascode margin at fast_hot in slow mode

The failure's figures are of the first cut (commit 85aa906), before the doubling. The attempts were
made on the way from commit 4d90418 to commit 3eeb62e, in working copies whose exact state is not
recorded, and the fix's figures are of commit 3eeb62e.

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

The failure's 209 mV is of the first cut (commit 85aa906), before the doubling. The figures of the
fix are of the circuit of commit 3eeb62e, which adds the dummies, with and without them.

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

## Input pair starved after a fast-to-slow change

- **Failure.** At a fast-to-slow change the input pair kept 1.2 to 4 mV from tail to folding node
  for about 50 ns at the five corners, and OUT needed 152 to 235 ns to come back within 0.4 mV
  (schematic of commit ab86969, in scratch copies of the modeswitch bench with the pair's nodes
  saved). NBIAS reached its slow level through its follower in about 20 ns, while PBIAS, which sets
  the tail, was recharged by its own diode in about 50 ns, so the sinks fell before the tail and the
  folding nodes rose to it.
- **Attempt 1.** PBIAS from a follower, as NBIAS. The pair still kept 1.4 to 2.9 mV: IREF dipped
  from 1.55 to 1.05 V as the seven gated units reconnected, and NBIAS undershot with it.
- **Attempt 2.** A ramped gate on the reference units' switches. It only delayed the abrupt
  switch-on, and IREF still fell to 0.99 V.
- **Attempt 3, the fix.** The folding sinks moved to NSINK, a line of their own driven by a second
  follower with a light load, so that it falls after the tail at a fast-to-slow change and rises
  with NBIAS at a slow-to-fast one, and PBIAS driven by a PMOS follower from pb_ref. The PBIAS loop
  with 0.15 pF on pb_ref settled in 178 ns at slow_hot; 37.5 fF keeps it monotonic on a 10%
  reference step. The cascode lines' slow-mode additions close on slow_late, after MODE_S, because
  closed at once they ran at the fast NBIAS and kicked NCAS 0.3 V high. A filtered gate line for the
  reference cascodes also removed the remaining 0.14 V bump of NCAS, which comes from the unit
  cascodes' gate capacitance, but pushed the slow-to-fast recovery to 116 ns at slow_hot, over the
  stretch row, so it was not kept. The figures of the repaired circuit are in the README.

## NSINK above NBIAS

- **Failure.** With the NSINK line in place the least vds - vdsat of the sinks at tt in fast mode
  fell from 85 to 43 mV, the gain from 88.9 to 83.8 dB, and the phase margin at fast_cold in fast
  mode from 67.7 to 62.4 deg (margins and loop benches, schematic).
- **Cause.** The NSINK follower (15 um) ran at half the density of the NBIAS follower, because its
  load diode was 30 um, one and a half units and not the three its comment gave. Its Vgs was
  smaller, NSINK sat above NBIAS, and every sink carried more than the tail was meant to feed. A
  follower of 7.5 um in three fingers still left 16 mV, from the narrow fingers.
- **Fix.** The NSINK follower is a quarter of the NBIAS follower (one 10 um finger) with a quarter
  of its load (two units), and NSINK now sits within 3 uV of NBIAS at tt in fast mode. The margins,
  the gain and the phase margin came back to their values before the line (84.2 mV, 88.9 dB, 67.9
  deg).

## Slow-mode margins over mismatch samples, and the late select

- **Failure.** Judged over 10 mismatch samples at every corner, the saturation margin fell to 32.6
  mV (xpcas_left, fast_hot, slow mode) and 39.1 mV (xncas_right, same run), against 50 mV (margins
  bench, schematic).
- **Cause.** The slow-mode additions of the PCAS and NCAS lines were 0.5 um long, so their current
  did not track the 1 um units over the corners, and the cascode levels moved further than at the
  corner they had been sized for.
- **Fix.** Both additions at unit length: xpc_slow 18/1 um (22 um left xpcas_left 49.9 mV at
  fast_hot) and xnc_slow two units, 40/1 um (one unit left the sinks 37 mV at slow_cold). The least
  margin over the samples is now 55.9 mV in slow mode and 60.9 mV in fast mode (CI's run of commit
  1507f77). The tail keeps 59 mV or more, so it needed no line of its own.
- **Failure that followed.** With the larger NCAS addition the fast-to-slow recovery grew to 162 ns
  at slow_hot (modeswitch bench, schematic). slow_late, pulled up by a 0.3/20 um PMOS, closed the
  additions 80 ns after MODE_S, when OUT had already settled, so the NCAS step cost a second
  settling.
- **Fix.** A 0.3/5 um pull-up closes them 14 ns (tt) to 24 ns (slow_hot) after MODE_S, inside the
  first settling, and the recovery is 43 to 108 ns over the five corners on the schematic (44.4 to
  115.2 ns on the extracted core in CI's run of commit 1507f77). The NCAS peak after the change is
  the same as with the slower select (1.19 V at slow_hot).

## Half-on buffer without its reference

- **Failure.** With IREF removed the extracted core found no operating point, and in the state that
  ngspice's transient fallback left both output devices conducted (353 uA at tt, fast mode, from the
  drawn-core review). Only leakage defined GP and GN.
- **Fix.** A bias-loss clamp (circuits/frelto_clamp.spice) senses NBIAS and, once it has decayed,
  pulls GP and VBP to VDD and GN and VBN to VSS, and discharges IREF and NBIAS. Without the two
  discharge devices NBIAS still sat at 0.24 to 0.35 V 10 us after the reference went, and the buffer
  drew 0.59 to 0.85 uA (iref_off bench, schematic, fast mode, tt, fast_hot and slow_hot, in a
  scratch copy of commit 9d7d52d); with them it draws under 0.1 uA at every corner on the extracted
  core (CI's run of commit 1507f77).

## Supply tracks under the input pair

- **Failure.** The first drawing of the supply rails gave every supply track that leaves its own rows
  two slots, so that its cuts could come in pairs. In the row of bias capacitors that lifted the VDD
  track to 74.0 um, under the input pair's tail and fold_left tracks, and the layout script's own
  check reported two Metal3 shorts. Lowering the capacitor row by 1.4 um cleared them, but then the
  bottom-plate via stack of the 5 um capacitor xpb_cap sat above its plate: LVS found VDD without
  its cap_cmim bottom plate, and DRC gave M5.b and TM1.a beside it.
- **Cause.** The bias capacitors and their via stacks are placed on their row's tracks, and the extra
  slots moved those tracks up by 0.7 to 1.05 um.
- **Fix.** Only a track where a device of the other supply draws current takes two slots (VDD in
  nb2, 105 uA for the two followers, and VSS in pbias, 41 uA for the PBIAS follower). Gate and
  capacitor connections keep one slot, reached from the spine by 2 Via3, 2 Via4 and 1 TopVia1 cuts,
  and the capacitor row stays where it was. DRC and LVS passed after it.

## Endcap enclosure of the paired supply cuts

- **Failure.** The same drawing failed V2.c1 twice and V3.c1 sixteen times.
- **Cause.** The Metal2 riser of a gate on a wide supply track (xcomp_hold and xpullup) ended 0.2 um
  above the track centre, under the second Via2. The Metal3 track of a supply ended 0.25 um past the
  spine centre, inside the spine's Via3 array.
- **Fix.** The riser reaches the top of the wide track, and a supply track runs 0.8 um past the spine
  centre on both sides, plus its end margin.

## Slow return of the reference

Figures of this entry are from scratch runs of the iref_return bench on the schematic in slow
mode, with the circuits of commits 0015112 and 4d92e53 and copies of them.

- **Failure.** After a 10 us loss of the 10 uA reference, OUT was back within 0.4 mV 390 ns (tt) and
  439 ns (slow_hot) after IREF returned, and 544 and 591 ns when IREF arrived 20 us after a 10 us
  supply ramp, against 400 ns.
- **Cause.** IREF had to charge both compensation capacitors of the gate-line follower, 1.2 pF to
  1.3 V, while xdrain_iref still took about 2.5 uA, which took about 200 ns. The detector then let go
  over 80 to 150 ns, and OUT came back from where it had drifted (0.56 V after a loss, 1.19 V after
  the supply ramp, where the P Miller capacitor couples it) at the slow mode's slew rate.
- **Fix.** The slow-mode capacitor leaves IREF while the reference is missing (a second switch and
  the hold on BIAS_PRESENT) and keeps its charge, so a returning reference charges 0.3 pF: 274 ns
  (tt) to 382 ns (slow_hot) after a loss, 245 to 332 ns at the other corners, and 139 to 156 ns in
  fast mode.
- **Tried and not kept.** Three other changes were run at tt and slow_hot:
  - The drains and NMOS clamps on a buffered copy of the detector's output, so that bias_absent
    carries less gate, without the capacitor fix: 423 and 471 ns after a loss, 566 and 636 ns on
    arrival. GP and GN were then released an inverter apart and OUT rang by 0.2 V. With the fix
    and the drawn wiring of bias_absent the same buffer helped, and it was kept (below).
  - OUT held at VSS by a small NMOS while the reference is missing: 410 and 489 ns on arrival, but
    325 and 417 ns after a loss, where OUT now had 0.45 V to climb.
  - The bank forced to fast mode while the reference is missing and for a delay after it returns
    (a NOR in the mode decode and a slow-falling boost line): 240 to 475 ns after a loss and 348
    to 543 ns on arrival over six settings, none under 400 ns in both cases at both corners. The
    delayed change to slow mode then met an empty slow-mode capacitor, which pulled IREF from 1.5 to
    0.7 V.
- **Failure that followed, on the drawn core.** On the extracted netlist of the compact floor plan
  the same fix gave 464 ns at slow_hot after a loss (308 ns at tt). bias_absent carries 73 fF of
  drawn wiring, against the 15 fF estimated, because it runs from the detector left of the input
  pair to the clamps in nout and to the pull-up and inverter in the PMOS rows. The detector then let
  go over 300 ns, slowed further when the slow-mode capacitor rejoined IREF at 0.81 V and pulled
  NBIAS down by 60 mV.
- **Fix.** xsense doubled to six units' W/L, so it pulls bias_absent down with twice the current:
  393 ns at slow_hot, 272 to 325 ns at the other corners, 153 ns at slow_hot in fast mode
  (extracted, scratch runs of the iref_return bench). The detector still trips: 10 us after IREF
  is removed the buffer draws 0.030 to 0.074 uA (iref_off, fast_hot and slow_cold, both modes).
- **Failure that followed.** With the 1 um followers of the next entry the return took 404 ns at
  slow_hot on the extracted core. A stronger or weaker inverter on bias_absent gave 413 and 429 ns,
  and nine units of sense 415 ns.
- **Fix.** bias_absent drives one inverter only. Its output drives the P clamps and the slow-mode
  switch as before, and a second inverter drives the discharge devices and the N clamps, so the
  15 um2 of discharge gate and most of the route leave bias_absent: 389 ns at slow_hot and 294 to
  368 ns at the other corners (extracted, commit 9c90f67).
- **Still unmet.** Arrival after the supply ramp stays at 516 ns (tt) and 580 ns (slow_hot) in slow
  mode on the schematic, and 518 to 682 ns (slow_cold) on the extracted core in CI's run of commit
  5e34ae5. IREF must put about 1.5 pC on the follower's compensation at 10 uA, about 150 ns, because at
  power-up the slow-mode capacitor is empty, and OUT must then slew back about 0.7 V in slow mode,
  about 200 ns. The row iref_arrival stays in signoff/pending.

## Return to slow mode after a short fast period

Figures from scratch runs of the modeswitch bench on the schematic at slow_hot, commit 0015112 and
copies of it, with the 50 ns fast pulse that the bench now holds.

- **Failure.** Slow to fast and back with 50 ns in fast mode recovered in 137 ns against the 150 ns
  row, and the recovery moved with the length of the fast period: 106 ns after 400 ns, 76 ns after
  1 us and 134 ns after 3 us.
- **Cause.** The 0.3/20 um hold charged the open slow-mode capacitor from IREF through about
  250 kohm, so its level at the change back depended on how long the fast period had lasted. Runs
  with the capacitor forced to fixed levels showed the best level about half-way between IREF's slow
  and fast levels.
- **Fix.** The hold is a small diode pair fed from two PMOS units in fast mode, which holds the
  capacitor 54 to 72% of the way from IREF's slow level to its fast one and draws nothing in slow
  mode: 65 ns after a 50 ns pulse and 74 ns after 100 ns to 3 us (commit 87a4f17). A first version
  returned its current into NBIAS, shifted NSINK in fast mode and slowed the slow-to-fast recovery,
  so the diodes go to VSS through a switch that opens in slow mode.

## NSINK off NBIAS over mismatch

- **Failure.** Over 12 mismatch samples at slow_hot in slow mode, NSINK sat 2.23 mV sigma from NBIAS
  (schematic, commit 0015112), so the sink-to-tail ratio had a sigma of 0.135 and a least value of
  2.23.
- **Cause.** The NSINK follower was a single 10/0.5 um finger, 5 um2 of gate.
- **Fix.** Both followers at 1 um length, with the quarter ratio kept (xfollow 80/1 um, xfollow_sink
  20/1 um): 0.61 mV sigma over the same samples (0.96 mV over 30), sink-to-tail ratio sigma 0.085,
  least 2.36 (commit 87a4f17). xfollow_sink alone at 1 um put NSINK 3 to 29 mV below NBIAS over the
  corners, because the threshold depends on the length.
- **Failure that followed.** The 1 um xfollow slowed the slow-to-fast recovery at slow_hot from 66.6
  to 73.7 ns. **Fix.** xccomp from 14 x 14 to 12 x 12 um: 66.6 ns, with the IREF overshoot after a
  10% reference step under 0.07%.

## Compact floor plan

- **Failure.** The first drawing with sizes read from circuits/ failed DRC M1.d: the inner stripes of
  the series discharge devices, connected to nothing else, carried only the PCell's 0.26 x 0.30 um
  of Metal1. **Fix.** Every stripe gets the 0.49 um Metal1 extension.
- **Failure.** In a test copy of circuits/ with three bias sizes halved, LVS shorted NSINK to OUT: the
  NSINK column moved to x 79.8, onto the via stack of the N Miller capacitor's OUT plate, which is
  placed after the columns and which the layout script's own short check does not see. **Fix.**
  Columns stay at x 77.4 or less. The earlier script had a column at x 79.0 that was clear only by
  chance.
- **Failure.** In the same copy, pbias got shorter and xpb_cap's plate missed the VDD rail. **Fix.**
  Every rail runs from the left edge of the core.
- **Failure.** The 1 um followers and the hold devices overflowed nb2 by 4 um, and nout needed 15
  tracks in a row that has room for 14. **Fix.** The slow-mode switches and the hold's diodes go to
  nout, whose row is 0.7 um taller (the box grows from 152.0 to 152.7 um), and the cascode lines'
  slow-mode switches to strip2.

## Offset left after pairing

- **Failure.** With the first chopper cut at 0.45 V, the offset of the schematic without mismatch
  was the same in both chopper phases and reached -56 uV at fast_hot in fast mode and -46 uV in
  slow mode (-10 uV at tt), so the mean of a pair missed the 20 uV pair_error row by far.
- **Cause.** Two errors that the choppers cannot reach, because they sit on the nodes and not in
  the legs. First, the NMOS of the floating source (100 uA) and of the class-AB pair (60 uA) each
  lose about 0.3% of their current to the substrate by impact ionization with 2.7 V across them at
  110 C (35 nA at 12 uA in slow mode at fast_hot), so the two legs differed by about 10 nA in slow
  mode. Second, the top mirror ran at 0.6 uA/um and MPO at 1 uA/um, so XL sat 45 to 63 mV above GP,
  and the legs' output resistance turned that into a current difference.
- **Fix.** The class-AB pair is a copy of the floating source (first 20 uA PMOS and 100 uA NMOS, then
  35 and 85 uA, see Return to slow mode with the choppers in place), and the top devices run at the
  output stage's density (120 um at 120 uA). The offset without mismatch is then
  -4.9 to 8.4 uV over the five corners in both modes (scratch probe deck, schematic, commit
  f37b8ab).
- **Failure that followed.** The first fix put the output stage at the top mirror's density instead
  (180 uA idle) and cost 6 deg of phase margin at fast_cold in fast mode (50.4 deg). **Fix.** The
  output stage keeps its 300 uA, and the top mirror moves instead.

## Phase margin with the choppers in place

- **Failure.** With the commutators added, the loop bench read 59.4 deg at fast_cold in fast mode
  against 68.9 deg without them, and 57.2 deg once the class-AB pair and the top mirror had
  changed (schematic).
- **Cause.** The switches load GP, GN, XL and YL. Halving CH3 gave back 2.2 deg and halving CH2
  1.1 deg, so the switch capacitance accounts for about two thirds of the loss. The top mirror at
  120 um gave back 0.7 deg.
- **Fix.** The Miller capacitors grow from 1.5 to 1.65 pF a side and the nulling resistors from
  878 ohm to 1.21 kohm (six 28 um segments): 66.0 to 82.6 deg over the corners in both modes, and
  the fast settling at slow_hot goes from 28.4 to 31.7 ns (schematic, commit d4f185e's circuits).
  Nulling resistors of 1.09 kohm left the 100 fF test of C1 at 58.8 deg with the choppers' own
  nodes loaded as well.

## Chopper on-resistance at slow_hot

- **Failure.** The first cut's switches read 123 ohm (CH1, 20 um), 47 ohm (CH2, 60 um) and 84 ohm
  (CH3, 120 um) at slow_hot in fast mode at 0.45 V, against 100 ohm for CH1 and 60 ohm for the leg
  choppers.
- **Fix.** CH1 at 32 um reads 86 ohm at the 0.65 V top of the input range, and CH3 at 180 um reads
  56.5 ohm (scratch probe deck, schematic, slow_hot, fast mode).

## Phase overlap near 1 ns

- **Failure.** With the wider switches the NMOS phases overlapped by 0.88 ns and the PMOS phases by
  0.92 ns at slow_hot, close to the plan's 1 ns limit.
- **Fix.** Wider drivers and overlap gates: 0.39 ns at fast_cold to 0.75 ns at slow_hot, and 0.20 to
  0.45 ns with the overlap circuit of the next entry.

## Operating points with the phase loop

- **Failure.** In CI's run of commit 4b5c7ae, 3 of the 100 mismatch runs of the margins bench lost
  an operating point at slow_cold and fast_cold in fast mode ("Transient op failed, timestep too
  small", trouble with node iref), and every run at the cold corners needed source stepping, so the
  schematic configuration took 851 s instead of about 200.
- **Cause.** The overlap gates took their second input from the other phase's line, a loop of six
  inversions that is bistable whenever both NANDs are enabled, as they are part of the way up a
  source-stepping ramp. With the NANDs' second inputs tied off, the same run found its operating
  points by gmin stepping alone.
- **Fix.** Each NAND takes a delayed copy of CHOP from a chain of three inverters instead, so there is
  no loop. The margins bench at slow_cold needed no source stepping, and 10 samples at slow_cold and
  at fast_cold in fast mode all converged.
- **Failure that followed.** The chain's three nets needed tracks that nchop and pchop did not have
  (20 against 17). **Fix.** The PMOS-line drivers take their input from the NAND, which saves the
  two mid-stage nets, and both chopper rows grow from 12 to 13.3 um (19 tracks).

## Output kick at a CHOP edge

- **Failure, not fixed.** At each CHOP edge OUT moves by about 0.1 V for a nanosecond or two (scratch
  probe deck, schematic, tt, fast mode), so settling after the edge is set by the kick and not by the
  twice-offset step. On the extracted core at slow_hot in fast mode it takes 44.9 ns to come within
  20 uV, against the 40 ns row (chop_settle bench, commit a7a94a8); the schematic reads 34.8 ns, and
  the other corners 29.8 ns or less. The row stays in signoff/pending.
- **Cause.** The channel charge of the leg switches that turn on is taken from GP, GN, XL and YL
  before the switches that turn off give theirs back, because the phases overlap. After the kick the
  loop's slowest pole at slow_hot (about 3.7 ns on the extracted core) needs 5.5 time constants to
  bring OUT within 20 uV. The drawn routes of the commutators put 130 to 243 fF of wiring on GP, XL
  and the PMOS cascode drains (extracted netlist of commit a7a94a8), where the schematic estimates 8 to
  25 fF.
- **Attempts.**
  1. Shorter overlap, 0.40 ns at tt: the kick stayed at 91 mV (scratch probe deck, schematic).
  2. Overlap gates without the phase loop and PMOS lines driven from the NANDs: 34.8 ns on the
     schematic, 45.6 ns on the extracted core at slow_hot (CI's run of commit 539d48c).
  3. Miller capacitors back at 1.5 pF, for a faster loop: 41.7 ns at slow_hot on the extracted core,
     but the phase margin at fast_cold fell from 65 to 61.9 deg and the C1 test would lose its 59 deg,
     so it was not kept.
- **What would fix it.** Dummy switches on the four nodes, which take the charge back at the same
  moment, or commutators drawn beside their cascodes with short routes. Neither was built.

## Return to slow mode with the choppers in place

- **Failure, not fixed.** After a fast-to-slow change followed by a 50 ns fast pulse, OUT was back
  within 0.4 mV 163.1 ns later at slow_hot (extracted, CI's run of commit 539d48c), against the 150 ns
  row, which the core before the choppers met at 126.4 ns. The row stays in signoff/pending.
- **Cause.** The class-AB pair as a copy of the old floating source carried only 20 uA in its PMOS
  (2.5 uA in slow mode), so GP returned slowly. Once that was mended, the extracted core still read
  about 57 ns more than the schematic, against 30 ns before the choppers; the drawn commutator routes
  on GP, XL and the cascode drains (previous entry) are the largest difference between the two
  netlists.
- **Attempts.**
  1. Class-AB pair at 20/100 uA: 143.3 ns on the schematic, 163.1 ns extracted.
  2. Miller capacitors back at 1.5 pF: 135.8 ns on the schematic; extracted with the pairs of attempt 3,
     160.2 ns.
  3. Both pairs at 35/85 uA (kept): 106.8 ns on the schematic and 163.7 ns extracted, with the
     single change at 82.8 ns (commit a7a94a8). At 40/80 uA the schematic read 110.2 ns, and at 30/90 uA
     133.2 ns.

## Added supply current of the chopper drive

- **Failure, not fixed.** CHOP toggled at 1 MHz adds 6.1 uA in fast mode at tt (chop_settle bench,
  schematic), against the 5 uA that the plan budgets.
- **Cause.** The switches hold about 450 um2 of gate, 2.3 pF, against the 1.2 pF of the plan,
  because CH3 must be 180 um wide for its on-resistance at slow_hot. Drivers of two thirds the
  size saved 0.25 uA and took the overlap to 0.81 ns at slow_hot.

## Chopper benches

- **Failure.** A `meas` result in a .control block keeps seven significant digits, so OUT sampled
  at 0.45 V lost everything below 0.1 uV. **Fix.** chop_settle measures OUT less the input level.
- **Failure.** The worst-edge check inside a `foreach` named a vector that did not exist in that
  pass, which ngspice only warns about and signoff counts as an error. **Fix.** The check runs on a
  plain vector, and the stand-in tests assert that the warning is absent.
- **Failure.** At a step limit of half_period/1000, the ringing lobes after an edge read up to twice
  their size, and fast t_chop read 27% long. **Fix.** half_period/4000.
- **Failure.** The added supply current of the stand-in read 5% high in slow mode, where the step
  limit is 1 ns, when its edge charge came in 20 ns. **Fix.** The slow-mode test draws the charge
  over 200 ns; the datasheet gives the added current in fast mode only.

## Chopper layout

- **Failure.** xrep_mno's 11.2 um fingers, after a resizing, were taller than nout. **Fix.** A device
  whose fingers are taller than its row is drawn with two or more fingers each, at the same width.
- **Failure.** Pieces with two gate nets in a row taller than their fingers had their two Metal2
  risers overlap (pre_a with gate_a and others, caught by the layout script's short check). **Fix.**
  The upper gate's riser runs from its bar to its track, the gates joined under the shortest fingers
  take the lowest tracks, and the script fails when that order is broken.
- **Failure.** New decode columns took the places over the input pair, so the tail column was
  pushed left and its track touched slow_late on Metal3. **Fix.** The pair rows' nets get their
  columns first.
- **Failure.** CH3 (61 um) and the PMOS decode (45 um) did not fit one 76 um row. **Fix.** pout moves
  under ptop, so that pchop and nchop run on into the capacitor column.
- **Failure.** DRC NBL.b: a notch in nBuLay where the n-well stepped with each row's ends. **Fix.** The
  well keeps one left edge, and from the lowest row that runs into the capacitor column it keeps
  that width upward.
- **Failure.** A dummy at the right end of a piece tied to its inner stripe and the one at the left
  end to its outer stripe, in the existing arrays too. **Fix.** Both tie to the outer stripe.

## Inverted slow-mode gain at the fast corners

- **Failure.** In slow mode the open-loop gain was inverted with OUT at 0.2 and 0.45 V: -99 to
  -107 dB at fast_hot, -121 to -142 dB at fast_cold, and -108 to -120 dB at tt at 3.6 V and 110 C
  (schematic, scratch copy of the servo at every input common mode). From OUT = VDD/2 up the sign
  was right. The open-loop bench printed db(v(out)/v(inp)), which drops the phase, so at fast_hot
  with CM and OUT at 0.45 V a ratio of -2.16e5 at -178.6 deg was read as 106.7 dB and the gain rows
  passed. The bench now prints the sign of the real part, and its grid has OUT at 0.45 V.
- **Cause.** The NMOS of the class-AB pair held the whole span between GP (3.13 V) and GN (0.50 V)
  and lost 25.6 nA of its 11.5 uA to the substrate by impact ionization at fast_hot in slow mode
  (1.6 nA at tt). When GP and GN rose together its gate-source voltage fell, and the loss with it.
  That negative common-mode conductance of GP and GN was larger than the output conductance of the
  legs at one eighth of their fast-mode current. In fast mode the legs won.
- **Fix.** The NMOS of the pair and of the floating source each have a cascode of their own size,
  with its gate on stack_p, which idles at GP. The NMOS keeps 0.3 to 1.7 V and loses at most 0.002%
  of its current, and the slow-mode gain at the fast corners is 97.1 dB or more on the extracted
  core (signoff sim of the openloop bench before commit 26019dc, CHOP low and high).
- **Not chosen.** A cascode gate at 0.7 or 0.8 of VDD from an ideal source (scratch) gave the same
  gain and more room for the NMOS at slow_cold, but needs a divider that draws current at every
  corner. A longer NMOS does little: with 2.1 V across it at fast_hot, L from 0.5 to 4 um lowers the
  loss only from 1.2e-5 to 4.2e-6 of the current.

## Offset left after pairing, with the cascoded pair

- **Failure.** With the cascodes alone, the error of a pair of conversions at 0.45 V rose from
  11.0 uV to 22.6 uV at slow_cold in fast mode (chop_settle bench, schematic), over the 20 uV row.
- **Cause.** Uncascoded, the NMOS of the pair drew more current than its replica xrep_abn at the
  same gate voltage, because its drain sat near GP. Cascoded, it lost that gain, so the output
  stage idled 15% low with OUT at 0.45 V (267 against 314 uA at tt), GP sat up to 38 mV above XL,
  and the first stage passed that on as offset that the choppers do not reach.
- **Fix.** The output replicas are MPO and MNO over 18.5 rather than 15, which brings the stage
  back to 320 uA at tt. Without mismatch the offset is -12.6 to 14.0 uV over the five corners in
  both modes (operating point in unity gain, schematic), and the pair error is at most 14.1 uV on
  the extracted core (slow_cold, fast mode).
- **Not chosen.** A top mirror 20% wider (144 um) gave 13.0 uV at most but 63.7 deg of phase margin
  at fast_cold in fast mode, against 66.6 deg with the replicas (schematic). Cascodes of 21 to 85 um
  moved the offset by under 1 uV.
- **Failure that followed.** With the output stage back at its current the rising step settles
  later: 29.7 ns at tt in fast mode against 25.7 ns, and 241.4 ns at slow_hot in slow mode against
  207.7 ns (extracted). Both rows keep their limits of 40 and 400 ns.

## Return to slow mode with the cascoded pair

- **Failure, not fixed.** After the 50 ns fast pulse OUT is back within 0.4 mV 174.7 ns later at
  slow_hot on the extracted core, against 163.7 ns before the cascodes, so the recovery_to_slow row
  stays open. fast_hot reads 147.4 ns against its 150 ns limit. On the schematic the figure went from
  106.8 to 114.1 ns at slow_hot.
- **Cause, in part.** The cascode gates load stack_p: driven from an ideal copy of stack_p (scratch)
  the schematic reads 112.0 ns. Cascodes of half the width read 112.7 ns. On the extracted core at
  slow_hot a slow tail sets the figure. After the single change OUT undershoots to -0.63 mV about
  130 ns after the change and comes back with a time constant of some 40 ns, where the core without
  the cascodes reached -0.35 mV, inside the 0.4 mV band. The single change therefore reads 158.2 ns
  against 82.8 ns. In the same runs stack_p and VBP come back 1.7 mV from above instead of from
  below, and YL is still 3.6 mV off 100 ns after the change against 1.4 mV (copies of CI's modeswitch
  deck of commit 26019dc and of the same bench on commit f31df1e, with the waveforms written). This
  was not traced further.

## Sink rows with the cascodes

- **Failure.** The floating NMOS devices with their cascodes, ten fingers in one PCell each,
  overflowed both sink rows by 4.34 um, and no other NMOS row had room. **Fix.** The sink rows run
  4.4 um past EDGE and the N Miller capacitor moves right by 4.6 um. The box grows from 115.2 to
  119.8 um wide (22111 um2, +849 um2).
