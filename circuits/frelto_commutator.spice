* Frelto commutators of the first stage
* Each commutator joins LEFT to OUT_LEFT and RIGHT to OUT_RIGHT on the straight phase and crosses them on the
* other. Every node sees one switch of each phase, so the charge that one phase gives back the other takes.

* INPUT CHOPPER
.subckt frelto_ch1 VSS LEFT RIGHT OUT_LEFT OUT_RIGHT PHI_STRAIGHT PHI_CROSS
xstraight_left  LEFT  PHI_STRAIGHT OUT_LEFT  VSS sg13_hv_nmos w=32u l=0.45u ng=4   ; 86 ohm at slow_hot with the input at 0.65 V (20 um read 123 ohm at 0.45 V), so its noise stays under 2 nV/rtHz at 110 C
xstraight_right RIGHT PHI_STRAIGHT OUT_RIGHT VSS sg13_hv_nmos w=32u l=0.45u ng=4   ; matches xstraight_left
xcross_left     LEFT  PHI_CROSS    OUT_RIGHT VSS sg13_hv_nmos w=32u l=0.45u ng=4   ; matches xstraight_left
xcross_right    RIGHT PHI_CROSS    OUT_LEFT  VSS sg13_hv_nmos w=32u l=0.45u ng=4   ; matches xstraight_left
.ends frelto_ch1

* NMOS LEG CHOPPER
* The leg choppers carry the branch current, so their drop comes off the cascodes' vds. Their channel charge
* lands on GN, YL, GP and XL when the phases change, and OUT takes a kick of up to about 0.1 V that settles
* within the t_chop rows.
.subckt frelto_ch2 VSS LEFT RIGHT OUT_LEFT OUT_RIGHT PHI_STRAIGHT PHI_CROSS
xstraight_left  LEFT  PHI_STRAIGHT OUT_LEFT  VSS sg13_hv_nmos w=60u l=0.45u ng=6   ; 47 ohm at slow_hot in fast mode, 5.7 mV at the 120 uA branch current
xstraight_right RIGHT PHI_STRAIGHT OUT_RIGHT VSS sg13_hv_nmos w=60u l=0.45u ng=6   ; matches xstraight_left
xcross_left     LEFT  PHI_CROSS    OUT_RIGHT VSS sg13_hv_nmos w=60u l=0.45u ng=6   ; matches xstraight_left
xcross_right    RIGHT PHI_CROSS    OUT_LEFT  VSS sg13_hv_nmos w=60u l=0.45u ng=6   ; matches xstraight_left
.ends frelto_ch2

* PMOS LEG CHOPPER
.subckt frelto_ch3 VDD LEFT RIGHT OUT_LEFT OUT_RIGHT PHI_STRAIGHT_N PHI_CROSS_N
xstraight_left  LEFT  PHI_STRAIGHT_N OUT_LEFT  VDD sg13_hv_pmos w=180u l=0.4u ng=18   ; 56 ohm at slow_hot in fast mode, 6.7 mV at 120 uA; 120 um read 84 ohm. Half the width gave back 2.2 deg of phase margin at fast_cold
xstraight_right RIGHT PHI_STRAIGHT_N OUT_RIGHT VDD sg13_hv_pmos w=180u l=0.4u ng=18   ; matches xstraight_left
xcross_left     LEFT  PHI_CROSS_N    OUT_RIGHT VDD sg13_hv_pmos w=180u l=0.4u ng=18   ; matches xstraight_left
xcross_right    RIGHT PHI_CROSS_N    OUT_LEFT  VDD sg13_hv_pmos w=180u l=0.4u ng=18   ; matches xstraight_left
.ends frelto_ch3
