* Frelto output stage: common-source push-pull
.subckt frelto_out VDD VSS GP GN OUT
xmpo OUT GP VDD VDD sg13_hv_pmos w=300u l=0.5u ng=30  ; 300 uA at 1 uA/um: gm near 3 mS, Vdsat 0.17 V for 0.3 V from VDD
xmno OUT GN VSS VSS sg13_hv_nmos w=200u l=0.5u ng=20  ; 300 uA at 1.5 uA/um: gm near 4 mS, Vdsat 0.15 V for 0.2 V from VSS
.ends frelto_out
