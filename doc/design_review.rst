Frelto design review
====================

The plan was reviewed twice by reviewers who had no part in it and were given only the
specification and the plan. Both reviews worked by reading and hand calculation. The plan was
fixed after each, and no limit of the specification was eased. The table keeps every finding
with its fix and the run or test that covers it. Rows S1 to S4 come from the second review.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - serious
     - Fast mode at fast_cold with the smallest Cc. The second pole had been budgeted against the
       2 pF load alone, while the 0.8 pF on the output gates raises the effective capacitance to
       about 4.2 pF. With 3 mS of output gm and the mirror and folding poles, the phase margin
       came out at 42 to 54 deg. The Rz rule also contradicted itself.
     - Output gm of 6 mS or more from 300 uA of quiescent current, p2 written with the effective
       capacitance, the highest unity-gain frequency held to 80 MHz, one Rz rule (the pole of Rz
       with the gate load above five times the unity-gain frequency), phase margin budgeted pole
       by pole.
     - phase_margin at every corner in both modes; the loop bench prints ugf_mhz beside pm_deg
   * - R2
     - serious
     - Open-loop gain at OUT = 0.2 V and VDD - 0.3 V. An inductor servo alone holds OUT at the
       input level, so six of the nine grid points were out of reach, and a 20 mV step at 60 dB
       moves the input by less than ngspice resolves.
     - Level-shift source in the servo path (OUT through 1 GH and the shift to INN, INN held by
       1 F), gain from .ac at 1 Hz.
     - gain row; tests/test_servo.py proves the method on a VCVS of known gain
   * - R3
     - serious
     - Fast mode at ff, 3.6 V, 110 C. GN falls to about 0.55 V, while the sink and its cascode
       needed 0.51 to 0.55 V, so the cascode left saturation. Headroom had been checked only at
       slow_cold.
     - Summing-branch devices sized for a Vdsat of 0.15 V or less when hot (sinks at W/L 200).
       The first cut set the cascode lines with diodes, which track the thresholds but not the
       devices they bias. They now come from replica cells of the top devices and the sinks
       (C4), and the margins are held by a row at every corner.
     - gain row at fast_hot; the margins bench (saturation_margin row, schematic) prints vds -
       vdsat of the eight summing-branch devices and the tail
   * - R4
     - serious
     - The planned fault that swapped the fast and slow Rz would not fail the phase margin row.
     - F1 swaps mode_f and mode_s at the reference-diode switches and must fail idd_slow. F2
       draws the tail source with eight of its sixteen units and must fail the model's slew row,
       model_slew.
     - F1 (mode_decode_swapped) and F2 (tail_halved), [[fault]] entries of
       signoff/frelto_schematic.toml that must fail idd_slow and model_slew on the schematic; F3
       (layout_mim_plates) is the [[fault]] of signoff/frelto_layout.toml and must fail lvs
   * - R5
     - minor
     - With sinks at exactly the tail current, one cascode cuts off on every edge and the weak
       edge slews at 30 V/us.
     - Sinks at 1.25 times the tail. The plan's 100 uA sinks, 80 uA tail and 60 uA top devices
       were doubled with the first stage in commit 4d90418, so in fast mode each sink carries
       200 uA, the tail 160 uA and each top source 120 uA (device comments of
       circuits/frelto_fc.spice).
     - settle rows, both edges printed
   * - R6
     - minor
     - The headroom rules make the sinks and top devices add 2.5 to 3.5 times the pair's own
       noise, so the input density is 12 to 15 nV/rtHz, not 9.
     - Noise bracket budgeted at 3.5. The stretch density row is at risk at 110 C.
     - noise and noise_density rows
   * - R7
     - minor
     - At the slow corners the effective Cc is 10% higher plus the output Cgd, so slew rate and
       unity-gain frequency fall below the planned 55 V/us and 50 MHz.
     - Floors restated (48 V/us, 43 MHz). Settling still closes.
     - settle rows at slow_hot
   * - R8
     - minor
     - MODE left open puts the first decode inverter at mid-rail, where it draws about 100 uA.
     - A weak NMOS pull-down on MODE (a twentieth of a bias unit, 0.5 uA in fast mode).
     - project row idd_mode_open
   * - R9
     - minor
     - At slow_cold each class-AB stack needs 2.5 to 2.65 V with body effect, not 2.3 V.
     - Headroom figure corrected. It still fits in 3.0 V.
     - gain and settle rows at slow_cold
   * - R10
     - minor
     - A slow-to-fast mode change charges about 1 pF of mirror gates from 10 uA, which takes 20
       to 40 ns and puts the 100 ns stretch row at risk. Since the first stage was doubled
       (commit 4d90418) the line carries about 1.5 pF.
     - A follower on the reference diode drives NBIAS and every mirror gate on it, with a load of
       80 uA in fast mode and 10 uA in slow mode, so the 10 uA reference no longer charges the
       line (C3). The folding sinks sit on NSINK, driven by a second follower with a load of
       20 uA in fast mode (D1). These currents are those of the device comments in
       circuits/frelto_bias.spice.
     - mode_recovery stretch row (69.7 ns at most on the extracted core, CI's run of commit
       1507f77)
   * - S1
     - serious
     - Every bench included the schematic top while the layout will be one cell, frelto. Once
       frelto had a layout key, a bench could still simulate the schematic's frelto and call the
       figure extracted.
     - frelto is the configuration's only cell from the start, and no bench includes a circuit
       file, so signoff supplies exactly one definition, schematic or extracted.
     - signoff/frelto.toml; the benches hold only their own sources
   * - S2
     - serious
     - A signed bandwidth error passes the model row however low the model reads (-40% is below
       the 20% limit).
     - bw_error_pct is the magnitude, 100 x abs(model - transistors) / transistors, since the
       model was built in commit 51db9f4 (error_pct in model/amplifier.py).
     - model_bw row (extracted, five corners, both modes); tests/test_model.py takes the error
       with the model 20% low and 25% high, each also with the two values swapped, and refuses a
       zero, negative or NaN bandwidth
   * - S3
     - serious
     - With every row on the extracted core, nothing in CI judges the schematic's noise and
       offset, and the circuit faults patch files that the extracted netlist no longer comes
       from.
     - signoff/frelto_schematic.toml keeps noise, offset, supply current, the saturation_margin,
       model_slew and pair_headroom rows and the faults F1 and F2 on the schematic in CI, and
       signoff/frelto.toml judges every locked row on the extracted core.
     - both configurations, run whole by make test
   * - S4
     - serious
     - After extraction the devices have new, numbered names and the common-centroid pair is
       split into several devices, so a reader that looks stages up by name reads a fraction of
       gm1.
     - The model finds each stage by its terminal nets and sums gm, gds and capacitance over
       parallel devices (model/stages.py, since commit 51db9f4), so it reads the extracted
       netlist of signoff/frelto.toml. The saturation margins need device names, so their bench
       runs on the schematic alone (P2 below).
     - model_bw row on the extracted core; tests/test_model.py finds the stages of the schematic
       split into one device a finger, renumbered and shuffled, with source and drain swapped on
       every other finger, and checks them against the schematic's

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut (commit 85aa906) was reviewed before layout on its schematic, with simulations in
scratch copies of the benches (C1 to C5), and the revised plan by reading (P1 to P5). The failing
cases of C1 to C5 are the figures of those runs on the first cut, except the 105 to 140 ns of C3,
which are of the doubled circuit before the follower. The figures of the fixes are
from the schematic with its estimated wire loads unless a row says extracted, and the runs are
named in each row. The schematic runs were made on the circuit of commit 3eeb62e, which adds the
gate-line follower, and the extracted figures are from CI's run of commit afd4d6f.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - C1
     - serious
     - Parasitic capacitance on the signal nodes eats the phase margin of fast mode at fast_cold,
       and the nulling resistors had been sized for the first cut's Cc.
     - Rz of 840 ohm for the doubled Cc (1.5 pF a side). In a scratch copy of commit 3eeb62e with
       100 fF added to each of 15 signal nodes (GP, GN, OUT, XL, YL, both folding nodes, both top
       nodes, the tail nodes, both split and both zero nodes), the loop bench read 63.2 deg
       (fast_cold, fast), 70.9 deg (fast_cold, slow), 78.2 deg (slow_hot, fast) and 79.6 deg
       (slow_hot, slow), against 59 deg. Command: ``signoff sim signoff/frelto.toml loop --corner
       fast_cold,slow_hot,tt,fast_hot,slow_cold --at fast=1,0`` in that copy, whose
       signoff/frelto.toml still simulated the schematic.
     - phase_margin on the extracted core (71.0 deg at fast_cold in fast mode, ``signoff run
       signoff/frelto.toml``)
   * - C2
     - serious (stretch)
     - Input density 20.0 nV/rtHz at slow_hot, 15.9 at tt.
     - First stage and class-AB control doubled at the same densities, Cc doubled. 14.64 nV/rtHz
       at slow_hot and 10.3 to 14.6 over the corners on the schematic, 13.7 at slow_hot on the
       extracted core (``signoff run signoff/frelto.toml``).
     - noise_density stretch row
   * - C3
     - serious (stretch)
     - Slow-to-fast recovery of 84 to 101 ns, and 105 to 140 ns once C2 doubled the gate line.
     - A follower on the reference diode drives the gate line NBIAS, with its own capacitor on
       IREF and a second one switched in for slow mode. Recovery is 63.3 to 84.4 ns on the
       schematic and at most 79.2 ns on the extracted core. The mode
       switches of the nulling resistors have half-size dummies on GP and GN, which cut the
       slow-to-fast excursion at tt from 112 to 98 mV. The cascode lines still overshoot (NCAS by
       about 0.28 V after a fast-to-slow change), which only the fast-to-slow figures show.
     - mode_recovery stretch row; helper_overshoot row (at most 1.2% on the schematic, 1.7%
       extracted)
   * - C4
     - serious
     - 13.8 mV of vds - vdsat on xpcas_left at fast_hot in slow mode, 74 mV on the tail at
       slow_hot, and no bench printed it.
     - PCAS and NCAS from wide-swing cells: a copy of the top device (or sink) at its own density
       under a cascode copy at 14 (or 7.5) times the density, with about 2 to 3 uA added in slow
       mode. Least margin 54.2 mV (tail, slow_hot, slow mode) over the servo grid, all five corners
       and both modes. Two other replica cells failed first (doc/failures.md).
     - saturation_margin row in signoff/frelto_schematic.toml; tests/test_margins.py for the
       bench's measurement
   * - C5
     - minor
     - Offset sigma of 3.14 mV over 200 samples against 2.82 mV from 30.
     - The 200-sample run is kept beside the 30-sample row, after C2.
     - offset row; the mismatch section of doc/corners.md
   * - P1
     - serious
     - The loaded schematic as the LVS source fails before netgen runs.
     - make writes build/lvs/ from circuits/ without the cparasitic lines.
     - lvs in signoff/frelto_layout.toml (87 devices and 7 ports match); F3, caught by lvs
   * - P2
     - serious
     - Device probes in the openloop bench void its run on the extracted netlist.
     - openloop prints node figures only. The margins bench probes devices and runs in the
       schematic configuration alone.
     - gain row on the extracted core; saturation_margin row; tests/test_margins.py
   * - P3
     - serious
     - The first cut's 1.4 kohm with the doubled Cc would put the zero under the second pole.
     - 840 ohm, and the C1 test repeated on the final circuit (figures in C1).
     - C1 above; phase_margin on the extracted core
   * - P4
     - minor
     - The follower adds a loop on a gate line of about 1070 um2 whose stability nothing showed.
     - The helper bench steps the reference by 10% and reads the overshoot of IREF. It is at most
       1.2% (fast_hot, slow mode) over the five corners in both modes on the schematic and 1.7% on
       the extracted core (``signoff run signoff/frelto.toml``), so the loop is well damped. Before
       the switched capacitor, a single one of 0.3 to 0.6 pF had given 21 to 49% in slow mode, where
       the follower runs at 10 uA, and one of 0.94 pF 4.6% but a slower recovery (97 ns). Those
       variants were tried on the way from commit 4d90418 to commit 3eeb62e and never committed,
       so the exact circuit they ran on is not recorded.
     - helper_overshoot row
   * - P5
     - minor
     - A fast-to-slow recovery printed under t_recover_ns would be judged by the stretch row.
     - The modeswitch bench prints t_recover_ns (slow to fast), t_recover_slow_ns,
       excursion_to_fast_mv and excursion_to_slow_mv, with tests on a stand-in of known bumps.
     - modeswitch bench; tests/test_modeswitch.py

Review of the drawn core
------------------------

The signed-off core of commit ab86969 was reviewed as a drawn core, by reading its netlists,
layout and waveforms and by simulating the schematic and the extracted netlist in scratch copies
of the benches on that commit. D7 came from a stress run on the same core with the reference
removed. The failing cases give figures of that core. D1, D3, D4, D5 and D7 were repaired after
it, D2 is repaired by supply rails on the upper metals, and D6 is left as it is. Figures of the
repairs are from CI's run of commit 1507f77 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - D1
     - serious
     - Fast-to-slow mode change: NBIAS fell through its follower in about 20 ns while PBIAS,
       recharged by its own diode, took about 50 ns, so the sinks fell before the tail. The input
       pair kept 2.0 to 2.6 mV from tail to drain, OUT was more than 50 mV off for about 114 ns,
       and the recovery to 0.4 mV took 152 to 231 ns. IREF dipped from 1.55 to 1.05 V and NCAS
       overshot to 1.28 V.
     - The folding sinks on NSINK, a line of their own with a lightly loaded follower, so they
       fall after the tail and rise with NBIAS; PBIAS driven by a PMOS follower from pb_ref; the
       slow-mode additions of the cascode lines closed on slow_late, 14 to 24 ns after MODE_S.
       The pair keeps 403 mV or more (fast_hot) through both changes, and the fast-to-slow
       recovery is 44.4 to 115.2 ns on the extracted core (106.3 ns at most on the schematic). NCAS
       still rises by about 0.14 V after the change, from the unit cascodes' gate capacitance. A
       filtered gate line that removed it pushed the slow-to-fast recovery over 100 ns at
       slow_hot, so it was not kept (doc/failures.md). That variant was tried on the way from
       commit ab86969 to commit ae2461a and never committed, so its exact circuit is not
       recorded. The slow-to-fast stretch row is met at 69.7 ns.
     - recovery_to_slow row (extracted, five corners); pair_headroom row and the pair_switch bench
       (schematic, five corners) with tests/test_pair_switch.py; mode_recovery stretch row
   * - D2
     - serious
     - Supply paths as drawn: VDD and VSS each ran in one 0.38 um Metal4 column joined to each row
       by one Via3. At tt in fast mode the via of the pin row carried 737 uA (VDD) and 710 uA
       (VSS), against the process specification's 0.4 mA per cut (Via1 to Via4, 105 C). The
       review does not say from which netlist it took these currents. Extraction is capacitance
       only, so no row saw the drop.
     - Rails on Metal3 and Metal5 under every supply row and one TopMetal1 spine a net, which is
       its pin, with via arrays between them; 0.2 mA per cut or less at fast_hot and a drop under
       2 mV to every row. layout/supply.py, from the device currents of the schematic at fast_hot
       in fast mode, read 0.021 mA on the worst Via1 to Via4 cut (a Via2 of the NBIAS follower's
       drain) and 0.050 mA on the worst TopVia1, and a drop of at most 1.29 mV at maximum
       resistance (0.65 mV typical, VDD in nb2), in the .ci/run of commit e6ef806 on a fresh
       clone. It writes the drop to every row, from the drawn widths and cut counts, into
       doc/supply.md.
     - layout/supply.py, run by ``make supply`` in CI; the drop table doc/supply.md
   * - D3
     - minor
     - The extracted netlist found its operating points only through ngspice's transient
       fallback, and one servo point at ff, 3.0 V, 110 C in slow mode failed outright.
     - rshunt=1e12 in the project's spice options. With and without it at tt in both modes on the
       extracted core (every bench, ``signoff sim signoff/frelto.toml ... --corner tt`` on commit
       9d7d52d and its copy without the shunt), the figures moved by at most 0.01 dB (supply
       rejection at 1 kHz), 8 ps (recovery) and 0.6 uV (nominal offset), and the supply with IREF
       removed by about 4 nA, the shunts' own current. Without the shunt the slow-mode open-loop
       servo at tt left OUT at 3.3 V. The README's account of the fallback is replaced. The
       resistor model's vmax warnings stay: they come on the schematic as on the extracted
       netlist (openloop at ff_3v0_hot in slow mode), so they are not from the body nodes.
     - no fallback note in CI's three configurations; ``make crossings`` runs on the schematic and
       on the extracted core, and all 42 extracted runs gave their figures (doc/corners.md,
       commit 9d7d52d)
   * - D4
     - minor
     - The schematic's single 120 um and 140 um nulling resistors read 832.5 and 1902.6 ohm
       against 877.5 and 2028.6 ohm for the drawn segments.
     - The schematic draws each as the layout's chain of rsil segments (six of 20 um, eight of
       17.5 um), and LVS passes with them.
     - lvs in signoff/frelto_layout.toml; phase_margin and model_bw on both netlists;
       tests/test_model.py reads a segmented nulling network
   * - D5
     - minor
     - The saturation-margin row was judged at nominal only (54.2 mV); 10 mismatch samples at
       slow_hot in slow mode gave 46.8 mV at the tail and 47.1 mV at the top mirror.
     - The row runs 10 samples at each of the five corners in both modes, and every sample must
       hold. Judged so, the cascode lines' slow-mode additions at 0.5 um length left xpcas_left
       32.6 mV at fast_hot (schematic, in a working copy on the way from commit e213385 to
       commit 5d0e922 whose exact state is not recorded). At unit length (xpc_slow 18/1 um,
       xnc_slow 40/1 um) the least margin is 55.9 mV (fast_hot, slow mode) and the tail keeps
       59 mV or more, so the tail needed no line of its own.
     - saturation_margin row (schematic, 100 runs); tests/test_margins.py
   * - D6
     - note
     - Supply rejection at 1 MHz in slow mode is 24.1 dB at worst on the extracted core, and
       CI's run of commit 1507f77 gives the same. In the review's scratch runs, quieting one
       block at a time showed that the output PMOS sets it. Above the dominant pole the Miller
       capacitor holds its gate to OUT, so supply ripple appears as its gate-source voltage, with
       about 20 dB of loop gain left at 1 MHz. 50 mV of ripple gives about 3 mV at OUT.
     - None now, because no row asks for more. Compensation into the cascode nodes would raise
       it.
     - the datasheet's supply-rejection rows, datasheet_psrr_1mhz and datasheet_psrr_1khz
       (extracted, five corners, both modes, no limit)
   * - D7
     - serious
     - With IREF removed the extracted core found no operating point, and the state the fallback
       left had both output devices on (353 uA at tt in fast mode). Only leakage defined GP and
       GN.
     - A bias-loss clamp (circuits/frelto_clamp.spice): a detector on NBIAS with a weak pull-up,
       clamps of GP and VBP to VDD and of GN and VBN to VSS, and two long devices that discharge
       IREF and NBIAS. 10 us after IREF is removed the supply current is 0.031 to 0.075 uA at the
       five corners in both modes on the extracted core. Without the discharge devices it was
       0.59 to 0.85 uA (scratch copy of commit 9d7d52d, schematic, fast mode at tt, fast_hot and
       slow_hot). The detector's output stays at 40 mV or less through both mode changes at every corner
       (schematic, scratch copy of the modeswitch bench on commit 5d0e922), and the buffer
       comes back when IREF returns (datasheet, off state).
     - idd_iref_off row (extracted, five corners, both modes); the iref_off bench with
       tests/test_iref_off.py
   * - D8
     - serious
     - In slow mode at the fast corners impact ionization in the class-AB NMOS inverted the
       open-loop gain, which the bench printed unsigned.
     - Both floating NMOS cascoded from stack_p; signed gain figure.
     - gain and gain_chop rows


Review of the bias repairs
--------------------------

The repaired bias of commit 9a82dfb (the bias-loss clamp, the NSINK and PBIAS followers and the
delayed slow-mode additions of the cascode lines) was reviewed by reading its netlists and layout
picture and by simulating the schematic in scratch decks. No extracted run was made. It found no
serious fault and six minor ones. The failing cases are that review's figures. The fixes are
judged in CI's run of commit 5e34ae5 on a fresh clone unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - B1
     - minor
     - After IREF returned at 7.5 uA in slow mode, OUT was back within 0.4 mV 461 ns (fast_cold)
       to 649 ns (slow_cold) later, and 762 ns at slow_hot when IREF arrived 20 us after VDD. The
       detector's release alone took 260 to 430 ns, because IREF had to charge both compensation
       capacitors of the gate-line follower while xdrain_iref still took up to 2.5 uA.
     - The slow-mode capacitor leaves IREF while the reference is missing and keeps its charge
       (xcomp_present and the hold on BIAS_PRESENT). The detector's output drives one inverter
       only, and a second inverter drives the discharge devices and the N clamps, so the drawn
       wiring and the discharge gate no longer load it; the sense device has six units' W/L.
       After a 10 us loss of the 10 uA reference, OUT is back within 0.4 mV 294 to 389 ns later in
       slow mode (slow_hot) and 135 to 157 ns in fast mode, on the extracted core. When IREF
       arrives 20 us after a 10 us supply ramp, fast mode takes 144 to 186 ns, but slow mode
       takes 518 to 682 ns (slow_cold): the slow-mode capacitor is empty at power-up, so IREF must
       put about 1.5 pC on the follower's compensation at 10 uA, and OUT must then slew back about
       0.7 V in slow mode. Four other changes were tried and are recorded in doc/failures.md. That
       row stays in signoff/pending.
     - iref_return bench with tests/test_iref_return.py; project rows iref_return (met) and
       iref_arrival (pending), extracted, five corners, both modes
   * - B2
     - minor
     - Back-to-back mode changes at slow_hot: slow to fast to slow with 50 to 200 ns in fast mode
       recovered in 123 to 138 ns, against 96 to 111 ns for a single change and the 150 ns row,
       because comp_slow kept its old level through the 250 kohm hold.
     - The modeswitch bench adds a 50 ns fast pulse after the single change, and
       t_recover_slow_ns is the worse of the two. The hold is replaced by a diode pair fed from
       two PMOS units in fast mode, which holds the open capacitor 54 to 72% of the way from
       IREF's slow level to its fast one and draws nothing in slow mode. On the schematic at
       slow_hot the return after a 50 ns pulse took 65 ns, against 137 ns with the old hold
       (commit 87a4f17). On the extracted core recovery_to_slow is 126.4 ns at worst, at
       slow_hot, where the pulse case is the slower one (71.5 ns for the single change in the
       same run).
     - recovery_to_slow row with the pulse; tests/test_modeswitch.py
   * - B3
     - minor
     - The follower loads drew 40 uA (xpb_load) and 20 uA (xfollow_sink_load) in fast mode with
       no run to show the need.
     - xpb_load sized from runs of the modeswitch and pair_switch benches and the PBIAS loop
       opened in AC at every corner: two units left 126 ns and 57.1 deg, three units 97 ns and
       62.9 deg, four 119 ns and 66.7 deg (schematic, commit 87a4f17), so three units, which save
       10.2 uA fast and 1.3 uA slow. xfollow_sink_load stays at two units: one and a half would
       save 5.4 uA fast but took the return to slow mode to 145 ns at slow_hot. The hold of B2
       draws 20.5 uA in fast mode, so the supply is 968.6 uA fast (was 958.5) and 136.5 uA slow
       (was 137.8) at tt.
     - idd_fast, idd_slow, recovery_to_slow, pair_headroom (395 mV at fast_hot)
   * - B4
     - minor
     - NSINK sat 2.04 mV sigma from NBIAS over 12 mismatch samples at slow_hot in slow mode, from
       the short NSINK follower.
     - Both followers at 1 um length with the quarter ratio kept: 0.61 mV sigma over 12 samples
       and 0.96 mV over 30 (schematic, commit 87a4f17). The least saturation margin over the
       row's samples is 56.7 mV (fast_cold, slow mode).
     - saturation_margin row with its samples (schematic, 100 runs)
   * - B5
     - minor
     - Comments that the netlist contradicted: the slow_late delay, xnc_slow's current, the share
       that xdrain_nbias takes, xpull's current and the load on NSINK.
     - Rewritten from measured figures: slow_late passes 0.7 V 11.5 ns (tt) to 20.6 ns
       (slow_hot) after MODE_S, xnc_slow adds 3.1 to 3.9 uA, xpull draws 0.85 to 1.42 uA in fast
       mode and none in slow mode, NSINK carries about 800 um2 of sink gate (schematic, commit
       87a4f17), and xdrain_nbias takes at most 2.8 to 6.2 uA as the reference returns, a quarter
       to over half of the follower's 10.4 to 11.2 uA in slow mode (schematic, iref_return
       bench, commit 4d92e53).
     - none needed
   * - B6
     - minor
     - The box had grown from 114.1 x 152.0 to 134.2 x 164.6 um for about 150 um2 of new gate,
       with a row of its own for the 50 um xdrain_iref and an empty n-well region at the upper
       left.
     - layout/frelto.py reads w, l, ng and the nets of every device from circuits/ and fails on a
       device that is missing, extra or drawn twice. xdrain_iref is five series devices of 10 um
       in two short rows left of the input pair with the detector, the clamp row is gone, the bias
       capacitors lie on the rails of their own supply, and nothing reaches left of the core's
       edge. The box is 113.5 x 152.7 um, 17,326 um2 (was 22,094). DRC, LVS, the lef check,
       layout/rules.py (LU.b 10.75 um, Metal1 spacing margin 0.07 um) and ``make supply`` (worst
       Via1 to Via4 cut 0.016 mA, TopVia1 0.054 mA, drop 1.08 mV at maximum resistance) pass.
     - area row; frelto_layout configuration; tests/test_layout_netlist.py; ``make supply``

Review of the chopped-operation plan
------------------------------------

The plan's chopped operation (three commutators that swap every leg of the first stage, CHOP
toggled once per conversion, pairs of conversions averaged) was reviewed by reading and hand
calculation before it was built, and the plan was fixed before the choppers were drawn. The
failing cases are that review's figures. The fixes are judged in CI's run of commit c255e8e
on a fresh clone unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - K1
     - serious
     - Residual offset at tt in fast mode with the choppers at the folding nodes and the top
       drains: the four cascodes stay outside the chopped region, and their threshold mismatch
       (0.90 mV sigma for the NMOS and 0.45 mV for the PMOS cascodes) reaches the input as
       dVt gds/gm1, which leaves 13 to 70 uV sigma against 20 uV. A fault that leaves a chopper
       unclocked could not be shown to fail a row that the clean circuit already misses.
     - CH2 sits at the drains of the NMOS cascodes and CH3 at the drains of the PMOS cascodes, so
       every whole leg changes sides. Building it showed a second error that chopping cannot
       reach, the offset of the nodes themselves: impact ionization in the NMOS of the floating
       source and of the class-AB pair at 110 C, and XL 45 to 63 mV above GP. The class-AB pair is
       now a copy of the floating source and the top mirror runs at the output stage's density
       (doc/failures.md, Offset left after pairing). The residual after pairing is 4.61 uV sigma in fast mode
       and 1.98 uV in slow mode (the 5 uV stretch row is met), and the error of a pair at 0.45 V is
       at most 10.99 uV over the corners on the extracted core. With CH3 left on the straight phase
       (fault chopper_ch3_unclocked) the residual row fails.
     - residual_uv row, 30 samples at tt in both modes (schematic); fault chopper_ch3_unclocked;
       pair_error row, every corner (extracted)
   * - K2
     - minor
     - On-resistance budgets stated at slow_cold, where slow_hot is worse: about 96 ohm for a
       switch sized for 60 ohm cold, and 2.6 nV/rtHz from CH1 at 110 C.
     - Every switch is sized at slow_hot: CH2 reads 47 ohm and CH3 56 ohm in fast mode at 0.45 V,
       and CH1 86 ohm with the input at 0.65 V (scratch probe deck, schematic). Replacing the
       closed CH1 switches by resistors moved the output noise by 0.5% (benches/noise.sp). The least saturation margin over the row's samples is 58.0 mV (fast_hot,
       slow mode, schematic), and the input noise density at 1 MHz is at most 13.68 nV/rtHz
       (slow_hot, extracted).
     - saturation_margin row; noise_density stretch row
   * - K3
     - minor
     - The pole budget left out the switches' own capacitance, about 0.3 to 0.5 pF, 3 to 6 deg.
     - The commutators cost 9.5 deg at fast_cold in fast mode on the schematic. The Miller
       capacitors grow to 1.65 pF a side and the nulling resistors to 1.21 kohm (doc/failures.md,
       Phase margin with the choppers in place). With 100 fF added to each of the 15 nodes of C1 the loop bench reads 63.4 deg (fast_cold, fast),
       67.6 deg (fast_cold, slow), 77.7 deg (slow_hot, fast) and 76.4 deg (slow_hot, slow), and with the
       six chopper nodes (both cascode drains of each side and the pair gates) loaded as well 61.5,
       65.8, 75.0 and 74.3 deg, against 59 deg (scratch copy of the circuits of commit c255e8e,
       schematic, CHOP low; the cross phase is its mirror image). On the extracted core the phase margin is at least 66.0 deg with CHOP low and 66.3 deg
       with CHOP high (fast_cold, fast mode).
     - phase_margin and phase_margin_chop rows (extracted); recorded 100 fF run
   * - K4
     - minor
     - chop_settle at the corners has no mismatch, so the step of twice the offset that a real part
       takes at every CHOP edge was never measured.
     - chop_settle also runs over 30 mismatch samples at tt, and every sample must hold. Over the 30 samples it takes 22.9 to 24.5 ns in fast mode and 82.4 to
       97.4 ns in slow mode (schematic). On the extracted core the worst corner takes 180.3 ns in slow mode, and
       44.9 ns in fast mode at slow_hot, over the 40 ns row, which stays open in signoff/pending after
       three recorded attempts (doc/failures.md, Output kick at a CHOP edge).
     - t_chop_fast_samples and t_chop_slow_samples rows (schematic); t_chop_fast and t_chop_slow
       rows, every corner (extracted)
   * - K5
     - minor
     - An open CHOP pin was never tested; without a pull-down its decode inverter would sit at
       mid-rail with about 100 uA of crowbar current.
     - CHOP has the weak pull-down of MODE, and the supply_open bench leaves both pins open.
       With MODE and CHOP open the supply current is 136.7 uA at tt on the extracted core
       (136.6 uA on the schematic), against 150 uA.
     - idd_mode_open row
