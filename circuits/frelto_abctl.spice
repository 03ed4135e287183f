* Frelto class-AB control: Monticelli floating pair and its bias stacks
.subckt frelto_abctl VDD VSS GP GN XL YL VBP VBN

* FLOATING CLASS-AB PAIR
* A copy of the floating source, so both legs carry the same split. At 110 C the NMOS of each pair loses about
* 0.3% of its current to the substrate by impact ionization with 2.7 V across it. With 60 uA here against 100 uA
* in xfloat_n, the legs differed by 10 nA in slow mode at fast_hot, which left 46 uV of offset that no chopper
* removes (operating point of a copy of the offset bench, schematic, with the first chopper cut). A PMOS of 20 uA
* here slowed the return to slow mode at slow_hot from 109 to 143 ns (modeswitch, schematic), so both pairs
* split 35/85 uA.
xab_p     GN VBP GP VDD        sg13_hv_pmos w=35u l=0.5u ng=4   ; as xfloat_p, 35 uA at 1 uA/um
xab_n     GP VBN GN VSS        sg13_hv_nmos w=42.5u l=0.5u ng=5 ; as xfloat_n, 85 uA at 2 uA/um

* FLOATING SOURCE, LEFT BRANCH
* Same devices and gate lines as the class-AB pair, so XL and YL idle at GP and GN. Most of the 120 uA goes
* through the NMOS: the PMOS must stay below the 40 uA that the branch keeps while slewing, or YL charges up to XL
* and the top mirror starves the output branch for 20 ns afterwards. At 35 uA the rising step in fast mode takes
* 25.6 ns at tt against 19.4 ns for the falling one (settle, schematic); at 40 uA it took 27.9 ns.
xfloat_p  YL VBP XL VDD        sg13_hv_pmos w=35u l=0.5u ng=4   ; 35 uA at the density of xab_p
xfloat_n  XL VBN YL VSS        sg13_hv_nmos w=42.5u l=0.5u ng=5 ; 85 uA at the density of xab_n

* VBP STACK
* Output PMOS replica over floating PMOS replica, 20 uA sunk by the bias bank.
xrep_mpo  stack_p stack_p VDD VDD      sg13_hv_pmos w=20u l=0.5u ng=2  ; MPO over 15, so MPO idles at 15 x 20 uA
xrep_abp  VBP     VBP     stack_p VDD  sg13_hv_pmos w=20u l=0.5u ng=2  ; same density as xab_p

* VBN STACK
* Output NMOS replica under floating NMOS replica, 20 uA sourced by the bias bank.
xrep_abn  VBN     VBN     stack_n VSS  sg13_hv_nmos w=10u  l=0.5u ng=2  ; same density as xab_n
xrep_mno  stack_n stack_n VSS     VSS  sg13_hv_nmos w=13.4u l=0.5u ng=2 ; MNO over 15, fingers on the 10 nm grid

* ESTIMATED WIRE LOAD
xwire_stack_p stack_p VSS cparasitic c=7f
xwire_stack_n stack_n VSS cparasitic c=7f
.ends frelto_abctl
