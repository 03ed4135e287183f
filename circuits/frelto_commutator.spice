* Frelto commutators of the first stage
* Each commutator joins LEFT to OUT_LEFT and RIGHT to OUT_RIGHT on the straight phase and crosses them on the
* other. Every node sees one switch of each phase, so the charge that one phase gives back the other takes.

* INPUT CHOPPER
.subckt frelto_ch1 VSS LEFT RIGHT OUT_LEFT OUT_RIGHT PHI_STRAIGHT PHI_CROSS
xstraight_left  LEFT  PHI_STRAIGHT OUT_LEFT  VSS sg13_hv_nmos w=32u l=0.45u ng=4
xstraight_right RIGHT PHI_STRAIGHT OUT_RIGHT VSS sg13_hv_nmos w=32u l=0.45u ng=4
xcross_left     LEFT  PHI_CROSS    OUT_RIGHT VSS sg13_hv_nmos w=32u l=0.45u ng=4
xcross_right    RIGHT PHI_CROSS    OUT_LEFT  VSS sg13_hv_nmos w=32u l=0.45u ng=4
.ends frelto_ch1

* NMOS LEG CHOPPER
.subckt frelto_ch2 VSS LEFT RIGHT OUT_LEFT OUT_RIGHT PHI_STRAIGHT PHI_CROSS
xstraight_left  LEFT  PHI_STRAIGHT OUT_LEFT  VSS sg13_hv_nmos w=60u l=0.45u ng=6
xstraight_right RIGHT PHI_STRAIGHT OUT_RIGHT VSS sg13_hv_nmos w=60u l=0.45u ng=6
xcross_left     LEFT  PHI_CROSS    OUT_RIGHT VSS sg13_hv_nmos w=60u l=0.45u ng=6
xcross_right    RIGHT PHI_CROSS    OUT_LEFT  VSS sg13_hv_nmos w=60u l=0.45u ng=6
.ends frelto_ch2

* PMOS LEG CHOPPER
.subckt frelto_ch3 VDD LEFT RIGHT OUT_LEFT OUT_RIGHT PHI_STRAIGHT_N PHI_CROSS_N
xstraight_left  LEFT  PHI_STRAIGHT_N OUT_LEFT  VDD sg13_hv_pmos w=180u l=0.4u ng=18
xstraight_right RIGHT PHI_STRAIGHT_N OUT_RIGHT VDD sg13_hv_pmos w=180u l=0.4u ng=18
xcross_left     LEFT  PHI_CROSS_N    OUT_RIGHT VDD sg13_hv_pmos w=180u l=0.4u ng=18
xcross_right    RIGHT PHI_CROSS_N    OUT_LEFT  VDD sg13_hv_pmos w=180u l=0.4u ng=18
.ends frelto_ch3
