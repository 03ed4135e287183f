* Frelto chop decode: weak pull-down and two overlapping phases
.subckt frelto_chop VDD VSS CHOP NBIAS PHI_A PHI_B PHI_AN PHI_BN

* CHOP PULL-DOWN AND DECODE
* An open CHOP pin is pulled low like MODE, so the choppers park on the straight phase and the first inverter
* draws no crowbar current.
xpull      CHOP NBIAS VSS VSS       sg13_hv_nmos w=1u l=1u     ; as the MODE pull-down
xinv_n_p   chop_n CHOP VDD VDD      sg13_hv_pmos w=2u l=0.5u   ; as the MODE decode
xinv_n_n   chop_n CHOP VSS VSS      sg13_hv_nmos w=1u l=0.5u
xinv_p_p   chop_p chop_n VDD VDD    sg13_hv_pmos w=2u l=0.5u
xinv_p_n   chop_p chop_n VSS VSS    sg13_hv_nmos w=1u l=0.5u

* OVERLAP
* Each phase line may fall only after the other line is up: gate_a is NAND(chop_p, PHI_B) and gate_b is
* NAND(chop_n, PHI_A). The NMOS lines therefore overlap high, and the PMOS lines, one stage later, overlap low,
* so no cascode drain is ever left open.
xnand_a_p1 gate_a chop_p VDD VDD       sg13_hv_pmos w=4u l=0.5u
xnand_a_p2 gate_a PHI_B VDD VDD        sg13_hv_pmos w=4u l=0.5u
xnand_a_n1 gate_a chop_p stack_a VSS   sg13_hv_nmos w=4u l=0.5u
xnand_a_n2 stack_a PHI_B VSS VSS       sg13_hv_nmos w=4u l=0.5u
xnand_b_p1 gate_b chop_n VDD VDD       sg13_hv_pmos w=4u l=0.5u
xnand_b_p2 gate_b PHI_A VDD VDD        sg13_hv_pmos w=4u l=0.5u
xnand_b_n1 gate_b chop_n stack_b VSS   sg13_hv_nmos w=4u l=0.5u
xnand_b_n2 stack_b PHI_A VSS VSS       sg13_hv_nmos w=4u l=0.5u

* PHASE A DRIVERS
xpre_a_p   pre_a gate_a VDD VDD     sg13_hv_pmos w=12u l=0.5u ng=2
xpre_a_n   pre_a gate_a VSS VSS     sg13_hv_nmos w=6u l=0.5u
xdrv_a_p   PHI_A pre_a VDD VDD      sg13_hv_pmos w=40u l=0.5u ng=4
xdrv_a_n   PHI_A pre_a VSS VSS      sg13_hv_nmos w=20u l=0.5u ng=2
xmid_a_p   mid_a pre_a VDD VDD      sg13_hv_pmos w=16u l=0.5u ng=2
xmid_a_n   mid_a pre_a VSS VSS      sg13_hv_nmos w=8u l=0.5u
xdrv_an_p  PHI_AN mid_a VDD VDD     sg13_hv_pmos w=64u l=0.5u ng=8
xdrv_an_n  PHI_AN mid_a VSS VSS     sg13_hv_nmos w=32u l=0.5u ng=4

* PHASE B DRIVERS
xpre_b_p   pre_b gate_b VDD VDD     sg13_hv_pmos w=12u l=0.5u ng=2
xpre_b_n   pre_b gate_b VSS VSS     sg13_hv_nmos w=6u l=0.5u
xdrv_b_p   PHI_B pre_b VDD VDD      sg13_hv_pmos w=40u l=0.5u ng=4
xdrv_b_n   PHI_B pre_b VSS VSS      sg13_hv_nmos w=20u l=0.5u ng=2
xmid_b_p   mid_b pre_b VDD VDD      sg13_hv_pmos w=16u l=0.5u ng=2
xmid_b_n   mid_b pre_b VSS VSS      sg13_hv_nmos w=8u l=0.5u
xdrv_bn_p  PHI_BN mid_b VDD VDD     sg13_hv_pmos w=64u l=0.5u ng=8
xdrv_bn_n  PHI_BN mid_b VSS VSS     sg13_hv_nmos w=32u l=0.5u ng=4

* ESTIMATED WIRE LOAD
xwire_chop_n chop_n VSS cparasitic c=6f
xwire_chop_p chop_p VSS cparasitic c=8f
xwire_gate_a gate_a VSS cparasitic c=6f
xwire_gate_b gate_b VSS cparasitic c=6f
xwire_pre_a  pre_a  VSS cparasitic c=6f
xwire_pre_b  pre_b  VSS cparasitic c=6f
xwire_mid_a  mid_a  VSS cparasitic c=6f
xwire_mid_b  mid_b  VSS cparasitic c=6f
.ends frelto_chop
