* Frelto class-AB control: Monticelli floating pair and its bias stacks
.subckt frelto_abctl VDD VSS GP GN XL YL VBP VBN

* FLOATING CLASS-AB PAIR
xab_p     GN VBP GP VDD        sg13_hv_pmos w=30u l=0.5u ng=3   ; 30 uA quiescent, 1 uA/um like its replica
xab_n     GP VBN GN VSS        sg13_hv_nmos w=15u l=0.5u ng=2   ; 30 uA quiescent, 2 uA/um like its replica

* FLOATING SOURCE, LEFT BRANCH
* Same densities and gate lines as the class-AB pair, so XL and YL idle near GP and GN. Most of the 60 uA goes
* through the NMOS: the PMOS must stay below the 20 uA that the branch keeps while slewing, or YL charges up to XL
* and the top mirror starves the output branch for 20 ns afterwards.
xfloat_p  YL VBP XL VDD        sg13_hv_pmos w=10u l=0.5u ng=1   ; 10 uA at the density of xab_p
xfloat_n  XL VBN YL VSS        sg13_hv_nmos w=25u l=0.5u ng=3   ; 50 uA at the density of xab_n

* VBP STACK
* Output PMOS replica over floating PMOS replica, 10 uA sunk by the bias bank.
xrep_mpo  stack_p stack_p VDD VDD      sg13_hv_pmos w=10u l=0.5u ng=1  ; MPO over 30, so MPO idles at 30 x 10 uA
xrep_abp  VBP     VBP     stack_p VDD  sg13_hv_pmos w=10u l=0.5u ng=1  ; xab_p over 3

* VBN STACK
* Output NMOS replica under floating NMOS replica, 10 uA sourced by the bias bank.
xrep_abn  VBN     VBN     stack_n VSS  sg13_hv_nmos w=5u   l=0.5u ng=1  ; xab_n over 3
xrep_mno  stack_n stack_n VSS     VSS  sg13_hv_nmos w=6.67u l=0.5u ng=1 ; MNO over 30

* ESTIMATED WIRE LOAD
xwire_stack_p stack_p VSS cparasitic c=7f
xwire_stack_n stack_n VSS cparasitic c=7f
.ends frelto_abctl
