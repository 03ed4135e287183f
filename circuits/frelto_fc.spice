* Frelto input stage: PMOS-input folded cascode
.subckt frelto_fc VDD VSS INP INN GP GN XL YL NSINK NCAS PBIAS PCAS PHI_A PHI_B PHI_AN PHI_BN

* TAIL
xtail       tail_top PBIAS VDD      VDD  sg13_hv_pmos w=160u l=1u   ng=16  ; sixteen PMOS bias units, 160 uA fast and 20 uA slow
xtail_cas   tail     PCAS  tail_top VDD  sg13_hv_pmos w=320u l=0.5u ng=32  ; wide, so its low Vsg leaves the tail source 0.3 V at CM 0.65 V

* INPUT PAIR
* The pair sits in its own n-well tied to the tail, so there is no body effect at low common mode.
xch1        VSS INN INP gate_left gate_right PHI_A PHI_B frelto_ch1
xin_right   fold_right gate_right tail tail    sg13_hv_pmos w=320u l=0.5u ng=32   ; 160 um2 each for offset, 0.25 uA/um for gm near 1.2 mS, so the pair sets the input noise
xin_left    fold_left  gate_left tail tail    sg13_hv_pmos w=320u l=0.5u ng=32   ; matches xin_right

* FOLDING SINKS
xsink_left  fold_left  NSINK VSS VSS    sg13_hv_nmos w=400u l=1u   ng=40   ; twenty reference units, 200 uA, 1.25 x tail; W/L 400 for Vdsat under 0.15 V
xsink_right fold_right NSINK VSS VSS    sg13_hv_nmos w=400u l=1u   ng=40   ; matches xsink_left
xncas_left  ncas_drain_left  NCAS fold_left  VSS      sg13_hv_nmos w=120u l=0.5u ng=12   ; short L keeps the folding-node pole high
xncas_right ncas_drain_right NCAS fold_right VSS      sg13_hv_nmos w=120u l=0.5u ng=12   ; matches xncas_left

* NMOS LEG CHOPPER
* On the straight phase the left leg feeds YL and the right leg GN, and CH1 and CH2 cross together, so the
* signal keeps its sign while the pair, the sinks and the NMOS cascodes change sides.
xch2        VSS ncas_drain_left ncas_drain_right YL GN PHI_A PHI_B frelto_ch2

* TOP MIRROR
* Low-voltage cascode mirror: the gates of both top devices hang on XL, the diode node.
xtop_left   top_left  XL   VDD       VDD sg13_hv_pmos w=120u l=0.5u ng=12  ; 120 uA at 1 uA/um, the density of MPO, so XL idles at GP and the mirror adds no offset that the choppers leave
xtop_right  top_right XL   VDD       VDD sg13_hv_pmos w=120u l=0.5u ng=12  ; matches xtop_left
xpcas_left  pcas_drain_left  PCAS top_left  VDD sg13_hv_pmos w=200u l=0.5u ng=20  ; 0.6 uA/um, a low Vsg leaves the top devices their vsd
xpcas_right pcas_drain_right PCAS top_right VDD sg13_hv_pmos w=200u l=0.5u ng=20  ; matches xpcas_left

* PMOS LEG CHOPPER
* Whichever leg feeds XL is the diode of the mirror, so the mismatch of the top devices and their cascodes
* changes sign at OUT on the cross phase while the signal does not.
xch3        VDD pcas_drain_left pcas_drain_right XL GP PHI_AN PHI_BN frelto_ch3

* ESTIMATED WIRE LOAD
* 5 fF plus 0.1 fF per um of expected route. The schematic runs keep these; the LVS source in build/lvs/ drops
* them, and the extracted netlist carries the drawn wiring instead.
xwire_tail       tail       VSS cparasitic c=15f
xwire_fold_left  fold_left  VSS cparasitic c=12f
xwire_fold_right fold_right VSS cparasitic c=12f
xwire_top_left   top_left   VSS cparasitic c=8f
xwire_top_right  top_right  VSS cparasitic c=8f
xwire_tail_top   tail_top   VSS cparasitic c=8f
xwire_gate_left  gate_left  VSS cparasitic c=8f
xwire_gate_right gate_right VSS cparasitic c=8f
xwire_ncas_drain_left  ncas_drain_left  VSS cparasitic c=8f
xwire_ncas_drain_right ncas_drain_right VSS cparasitic c=8f
xwire_pcas_drain_left  pcas_drain_left  VSS cparasitic c=8f
xwire_pcas_drain_right pcas_drain_right VSS cparasitic c=8f
.ends frelto_fc
