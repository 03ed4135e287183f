* Frelto chop decode: weak pull-down and two overlapping phases
.subckt frelto_chop VDD VSS CHOP NBIAS PHI_A PHI_B PHI_AN PHI_BN

* CHOP PULL-DOWN AND DECODE
* An open CHOP pin is pulled low like MODE, so the choppers park on the straight phase and the first inverter
* draws no crowbar current.
xpull      CHOP NBIAS VSS VSS       sg13_hv_nmos w=1u l=1u     ; as the MODE pull-down
xinv_n_p   chop_n CHOP VDD VDD      sg13_hv_pmos w=8u l=0.5u   ; twice the NMOS width for a mid-rail threshold; drives the NAND of phase B
xinv_n_n   chop_n CHOP VSS VSS      sg13_hv_nmos w=4u l=0.5u   ; half the PMOS width, as in every inverter here
xinv_p_p   chop_p chop_n VDD VDD    sg13_hv_pmos w=8u l=0.5u   ; drives the NAND of phase A and the delay chain
xinv_p_n   chop_p chop_n VSS VSS    sg13_hv_nmos w=4u l=0.5u   ; as xinv_n_n

* OVERLAP
* Each phase line turns on as soon as CHOP asks for it and turns off only when a delayed copy of CHOP has
* followed: gate_a is NAND(chop_p, delay_p) and gate_b NAND(chop_n, late_n), so the NMOS lines overlap high and
* the PMOS lines, one stage earlier, overlap low, and no cascode drain is ever left open. The overlap is three
* stage delays at either edge, 0.20 ns (fast_cold) to 0.45 ns (slow_hot) on the schematic. A first cut took the
* delayed inputs from the phase lines themselves; that loop made every operating point of the servo benches
* need source stepping at the cold corners, which failed in 3 of 100 mismatch runs.
xdelay_n_p delay_n chop_p VDD VDD     sg13_hv_pmos w=8u l=0.5u   ; each delay stage drives one NAND input of 20 um, like the decode inverters
xdelay_n_n delay_n chop_p VSS VSS     sg13_hv_nmos w=4u l=0.5u   ; as xinv_n_n
xdelay_p_p delay_p delay_n VDD VDD    sg13_hv_pmos w=8u l=0.5u   ; as xdelay_n_p
xdelay_p_n delay_p delay_n VSS VSS    sg13_hv_nmos w=4u l=0.5u   ; as xinv_n_n
xlate_n_p  late_n delay_p VDD VDD     sg13_hv_pmos w=8u l=0.5u   ; one stage more for gate_b, whose chop_n leads chop_p by one
xlate_n_n  late_n delay_p VSS VSS     sg13_hv_nmos w=4u l=0.5u   ; as xinv_n_n
xnand_a_p1 gate_a chop_p VDD VDD       sg13_hv_pmos w=10u l=0.5u   ; each NAND drives its PMOS-line driver as well as the NMOS-line chain
xnand_a_p2 gate_a delay_p VDD VDD        sg13_hv_pmos w=10u l=0.5u   ; as xnand_a_p1
xnand_a_n1 gate_a chop_p stack_a VSS   sg13_hv_nmos w=10u l=0.5u   ; one finger each, because the layout draws the series pair as a chain of single fingers
xnand_a_n2 stack_a delay_p VSS VSS       sg13_hv_nmos w=10u l=0.5u   ; as xnand_a_n1
xnand_b_p1 gate_b chop_n VDD VDD       sg13_hv_pmos w=10u l=0.5u   ; as xnand_a_p1
xnand_b_p2 gate_b late_n VDD VDD        sg13_hv_pmos w=10u l=0.5u   ; as xnand_a_p1
xnand_b_n1 gate_b chop_n stack_b VSS   sg13_hv_nmos w=10u l=0.5u   ; as xnand_a_n1
xnand_b_n2 stack_b late_n VSS VSS       sg13_hv_nmos w=10u l=0.5u   ; as xnand_a_n1

* PHASE A DRIVERS
xpre_a_p   pre_a gate_a VDD VDD     sg13_hv_pmos w=12u l=0.5u ng=2   ; a fanout of about three into xdrv_a
xpre_a_n   pre_a gate_a VSS VSS     sg13_hv_nmos w=6u l=0.5u   ; half the PMOS width
xdrv_a_p   PHI_A pre_a VDD VDD      sg13_hv_pmos w=40u l=0.5u ng=4   ; about 0.5 pF of CH1 and CH2 gates; drivers of 32 and 16 um left 0.9 ns of overlap at slow_hot with the first overlap gates
xdrv_a_n   PHI_A pre_a VSS VSS      sg13_hv_nmos w=20u l=0.5u ng=2   ; half the PMOS width
xdrv_an_p  PHI_AN gate_a VDD VDD     sg13_hv_pmos w=64u l=0.5u ng=8   ; about 0.7 pF of CH3 gates
xdrv_an_n  PHI_AN gate_a VSS VSS     sg13_hv_nmos w=32u l=0.5u ng=4   ; half the PMOS width

* PHASE B DRIVERS
xpre_b_p   pre_b gate_b VDD VDD     sg13_hv_pmos w=12u l=0.5u ng=2   ; as xpre_a_p
xpre_b_n   pre_b gate_b VSS VSS     sg13_hv_nmos w=6u l=0.5u   ; as xpre_a_n
xdrv_b_p   PHI_B pre_b VDD VDD      sg13_hv_pmos w=40u l=0.5u ng=4   ; as xdrv_a_p
xdrv_b_n   PHI_B pre_b VSS VSS      sg13_hv_nmos w=20u l=0.5u ng=2   ; as xdrv_a_n
xdrv_bn_p  PHI_BN gate_b VDD VDD     sg13_hv_pmos w=64u l=0.5u ng=8   ; as xdrv_an_p
xdrv_bn_n  PHI_BN gate_b VSS VSS     sg13_hv_nmos w=32u l=0.5u ng=4   ; as xdrv_an_n

* ESTIMATED WIRE LOAD
xwire_chop_n chop_n VSS cparasitic c=6f
xwire_chop_p chop_p VSS cparasitic c=8f
xwire_gate_a gate_a VSS cparasitic c=6f
xwire_gate_b gate_b VSS cparasitic c=6f
xwire_pre_a  pre_a  VSS cparasitic c=6f
xwire_pre_b  pre_b  VSS cparasitic c=6f
xwire_delay_n delay_n VSS cparasitic c=5f
xwire_delay_p delay_p VSS cparasitic c=5f
xwire_late_n late_n VSS cparasitic c=5f
.ends frelto_chop
