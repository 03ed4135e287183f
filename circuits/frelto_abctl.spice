* Frelto class-AB control: Monticelli floating pair and its bias stacks
.subckt frelto_abctl VDD VSS GP GN XL YL VBP VBN

* FLOATING CLASS-AB PAIR
* A copy of the floating source, so both legs carry the same split. A PMOS of 20 uA here slowed the return to
* slow mode at slow_hot from 109 to 143 ns (modeswitch, schematic), so both pairs split 35/85 uA.
* The NMOS of each pair has a cascode with its gate on stack_p, which idles at GP. Uncascoded, with 2.6 V
* across it, the NMOS lost 0.22% of its current to the substrate by impact ionization at fast_hot in slow
* mode. The loss fell as GP and GN rose together, a negative common-mode conductance larger than that of the
* legs at one eighth of their current, and the slow-mode open-loop gain was inverted. Cascoded, the NMOS keeps
* 0.3 to 1.7 V and loses at most 0.002% (operating points over the servo grid, schematic, the five corners and
* the crossings of supply and temperature). At slow_cold in fast mode its 0.3 V is about 0.15 V above vdsat,
* and the kick of a CHOP edge takes it under 0.2 V for at most 0.2 ns (chop_settle, schematic). Mode changes
* leave it 0.29 V or more.
xab_p     GN VBP GP VDD        sg13_hv_pmos w=35u l=0.5u ng=4   ; as xfloat_p, 35 uA at 1 uA/um
xab_cas   GP stack_p ab_drain VSS sg13_hv_nmos w=42.5u l=0.5u ng=5 ; as xab_n; 0.8 to 1.1 V from drain to source
xab_n     ab_drain VBN GN VSS  sg13_hv_nmos w=42.5u l=0.5u ng=5 ; as xfloat_n, 85 uA at 2 uA/um

* FLOATING SOURCE, LEFT BRANCH
* Same devices and gate lines as the class-AB pair, so XL and YL idle at GP and GN. Most of the 120 uA goes
* through the NMOS: the PMOS must stay below the 40 uA that the branch keeps while slewing, or YL charges up to XL
* and the top mirror starves the output branch for 20 ns afterwards. With the pair's NMOS uncascoded, the rising
* step in fast mode took 25.6 ns at tt at 35 uA and 27.9 ns at 40 uA (settle, schematic).
xfloat_p  YL VBP XL VDD        sg13_hv_pmos w=35u l=0.5u ng=4   ; 35 uA at the density of xab_p
xfloat_cas XL stack_p float_drain VSS sg13_hv_nmos w=42.5u l=0.5u ng=5 ; copy of xab_cas
xfloat_n  float_drain VBN YL VSS sg13_hv_nmos w=42.5u l=0.5u ng=5 ; 85 uA at the density of xab_n

* VBP STACK
* Output PMOS replica over floating PMOS replica, 20 uA sunk by the bias bank. Both output replicas are the
* output device over 18.5, because the cascoded NMOS of the pair no longer gains current from a drain near GP.
* At 1/15 the output stage idled 15% low with OUT at 0.45 V, GP sat up to 38 mV above XL in fast mode, and the
* first stage turned that into up to 22.6 uV of offset that the choppers leave (slow_cold). At 1/18.5 the
* offset without mismatch is -12.6 to 14.0 uV over the five corners in both modes (operating point in unity
* gain at 0.45 V, schematic).
xrep_mpo  stack_p stack_p VDD VDD      sg13_hv_pmos w=16.2u l=0.5u ng=2 ; MPO over 18.5; stack_p also biases the pair's cascodes
xrep_abp  VBP     VBP     stack_p VDD  sg13_hv_pmos w=20u l=0.5u ng=2  ; same density as xab_p

* VBN STACK
* Output NMOS replica under floating NMOS replica, 20 uA sourced by the bias bank.
xrep_abn  VBN     VBN     stack_n VSS  sg13_hv_nmos w=10u  l=0.5u ng=2  ; same density as xab_n
xrep_mno  stack_n stack_n VSS     VSS  sg13_hv_nmos w=10.8u l=0.5u ng=2 ; MNO over 18.5, fingers on the 10 nm grid

* ESTIMATED WIRE LOAD
xwire_stack_p stack_p VSS cparasitic c=15f          ; from pout down to the cascode gates in both sink rows
xwire_stack_n stack_n VSS cparasitic c=7f
xwire_ab_drain ab_drain VSS cparasitic c=6f         ; inner stripes of the PCell it shares with xab_n
xwire_float_drain float_drain VSS cparasitic c=6f   ; as ab_drain
.ends frelto_abctl
