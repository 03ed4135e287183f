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
