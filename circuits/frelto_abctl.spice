* Frelto class-AB control: Monticelli floating pair and its bias stacks
.subckt frelto_abctl VDD VSS GP GN XL YL VBP VBN

* FLOATING CLASS-AB PAIR
xab_p     GN VBP GP VDD        sg13_hv_pmos w=60u l=0.5u ng=6   ; 60 uA quiescent, 1 uA/um like its replica
xab_n     GP VBN GN VSS        sg13_hv_nmos w=30u l=0.5u ng=4   ; 60 uA quiescent, 2 uA/um like its replica

* FLOATING SOURCE, LEFT BRANCH
* Same densities and gate lines as the class-AB pair, so XL and YL idle near GP and GN. Most of the 120 uA goes
* through the NMOS: the PMOS must stay below the 40 uA that the branch keeps while slewing, or YL charges up to XL
* and the top mirror starves the output branch for 20 ns afterwards.
xfloat_p  YL VBP XL VDD        sg13_hv_pmos w=20u l=0.5u ng=2   ; 20 uA at the density of xab_p
xfloat_n  XL VBN YL VSS        sg13_hv_nmos w=50u l=0.5u ng=5   ; 100 uA at the density of xab_n

* VBP STACK
* Output PMOS replica over floating PMOS replica, 20 uA sunk by the bias bank.
xrep_mpo  stack_p stack_p VDD VDD      sg13_hv_pmos w=20u l=0.5u ng=2  ; MPO over 15, so MPO idles at 15 x 20 uA
xrep_abp  VBP     VBP     stack_p VDD  sg13_hv_pmos w=20u l=0.5u ng=2  ; xab_p over 3

* VBN STACK
* Output NMOS replica under floating NMOS replica, 20 uA sourced by the bias bank.
xrep_abn  VBN     VBN     stack_n VSS  sg13_hv_nmos w=10u  l=0.5u ng=2  ; xab_n over 3
xrep_mno  stack_n stack_n VSS     VSS  sg13_hv_nmos w=13.4u l=0.5u ng=2 ; MNO over 15, fingers on the 10 nm grid

* ESTIMATED WIRE LOAD
xwire_stack_p stack_p VSS cparasitic c=7f
xwire_stack_n stack_n VSS cparasitic c=7f
.ends frelto_abctl
