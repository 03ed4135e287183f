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
       The plan's cascode lines follow replicas of MNO and MPO. The first cut sets them with
       diodes instead, which track the thresholds but not the output devices, and the margins
       are printed at every corner.
     - gain row at fast_hot; the openloop bench prints vds - vdsat of the four output-side
       summing-branch devices
   * - R4
     - serious
     - The planned fault that swapped the fast and slow Rz would not fail the phase margin row.
     - F1 swaps mode_f and mode_s at the reference-diode switches and must fail idd_slow. F2
       halves the tail source and must fail the model's slew row.
     - each [[fault]] in signoff/frelto.toml (F2 waits for the model)
   * - R5
     - minor
     - With sinks at exactly the tail current, one cascode cuts off on every edge and the weak
       edge slews at 30 V/us.
     - Sinks at 1.25 times the tail (100 uA sinks, 80 uA tail, 60 uA top devices).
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
       to 40 ns and puts the 100 ns stretch row at risk.
     - The plan drives the gate lines from a branch at fast-mode current. The first cut does not
       have that branch yet, and the stretch row shows the cost.
     - mode_recovery stretch row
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
     - bw_error_pct will be the magnitude, 100 x abs(model - transistors) / transistors, with a
       test that has one model value too low and one too high. The model is not built yet.
     - pending (model_bench)
   * - S3
     - serious
     - With every row on the extracted core, nothing in CI judges the schematic's noise and
       offset, and the circuit faults patch files that the extracted netlist no longer comes
       from.
     - Once the core is drawn, a schematic configuration stays in CI for noise, offset and the
       circuit faults, and a second configuration judges the extracted core. Not built yet.
     - pending (schematic_configuration)
   * - S4
     - serious
     - After extraction the devices have new, numbered names and the common-centroid pair is
       split into several devices, so a reader that looks stages up by name reads a fraction of
       gm1.
     - The model and the openloop margins will find each stage by its terminal nets and sum gm,
       gds and capacitance over parallel devices, tested early on a flattened netlist with split
       devices. Not built yet.
     - pending (model_bench, layout)
