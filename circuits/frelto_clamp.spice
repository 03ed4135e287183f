* Frelto bias-loss clamp: turns the whole buffer off while the reference is missing
.subckt frelto_clamp VDD VSS IREF NBIAS VBP VBN GP GN bias_present

* BIAS DETECTOR
* The sense device copies NBIAS and holds bias_absent near VSS against a weak pull-up while the reference
* runs. Once IREF is removed, NBIAS and the sense current decay, and the pull-up takes bias_absent to VDD.
* bias_absent drives only an inverter, whose output and a second inverter's drive the clamps, the discharge
* devices and the slow-mode capacitor's switch. With the 15 um2 of discharge gate and 73 fF of drawn wiring on
* bias_absent itself, OUT took 464 ns at slow_hot to come back after the reference returned, 404 ns with the
* sense doubled, and 389 ns buffered (extracted, iref_return bench, slow mode).
xsense     bias_absent NBIAS VSS VSS        sg13_hv_nmos w=60u l=0.5u ng=6   ; W/L of six NMOS units; nine gave 415 ns, no faster than six
xpullup    bias_absent VSS VDD VDD          sg13_hv_pmos w=0.3u l=40u ng=1   ; 0.44 to 1.1 uA over the corners, the detector's whole draw while biased
xinv_p     bias_present bias_absent VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1    ; a weaker NMOS or PMOS here gave 413 and 429 ns
xinv_n     bias_present bias_absent VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1    ; as xinv_p
xlost_p    bias_lost bias_present VDD VDD   sg13_hv_pmos w=2u l=0.5u ng=1    ; twice the NMOS width for a mid-rail threshold
xlost_n    bias_lost bias_present VSS VSS   sg13_hv_nmos w=1u l=0.5u ng=1    ; about 20 fF of gate and the drawn route

* REFERENCE DISCHARGE
* Without its reference the bank decays only through its own subthreshold currents, so NBIAS would still sit
* near 0.4 V 10 us later and every mirror would still conduct. These two pull the reference diode and its gate
* line to VSS. Both stay below the 10 uA of a returning reference, which then lifts IREF and releases the
* detector.
* xdrain_iref is five series devices of 10 um, so that it fits the short rows left of the input pair.
xdrain_iref1 IREF  bias_lost drain_iref1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 ; 50 um in all: 1.0 to 2.5 uA over the corners, a quarter of IREF at most
xdrain_iref2 drain_iref1 bias_lost drain_iref2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 ; as xdrain_iref1
xdrain_iref3 drain_iref2 bias_lost drain_iref3 VSS sg13_hv_nmos w=0.3u l=10u ng=1 ; as xdrain_iref1
xdrain_iref4 drain_iref3 bias_lost drain_iref4 VSS sg13_hv_nmos w=0.3u l=10u ng=1 ; as xdrain_iref1
xdrain_iref5 drain_iref4 bias_lost VSS VSS   sg13_hv_nmos w=0.3u l=10u ng=1 ; as xdrain_iref1
xdrain_nbias NBIAS bias_lost VSS VSS      sg13_hv_nmos w=0.3u l=10u ng=1   ; at most 2.8 to 6.2 uA as the reference returns, a quarter to over half of the follower's 10.4 to 11.2 uA in slow mode

* CLAMPS
* Small on purpose: they only hold their nodes against leakage, and each adds about 1 fF to its line. The
* class-AB gate lines are clamped as well, so the floating pair between GP and GN is off too.
xclamp_gp  GP  bias_present VDD VDD         sg13_hv_pmos w=1u l=0.5u ng=1    ; GP to VDD, so the output PMOS is off
xclamp_gn  GN  bias_lost   VSS VSS          sg13_hv_nmos w=1u l=0.5u ng=1    ; GN to VSS, so the output NMOS is off
xclamp_vbp VBP bias_present VDD VDD         sg13_hv_pmos w=1u l=0.5u ng=1    ; VBP to VDD, as xclamp_gp
xclamp_vbn VBN bias_lost   VSS VSS          sg13_hv_nmos w=1u l=0.5u ng=1    ; VBN to VSS, as xclamp_gn

* ESTIMATED WIRE LOAD
* 5 fF plus 0.1 fF per um of expected route. The schematic runs keep these; the LVS source in build/lvs/ drops
* them, and the extracted netlist carries the drawn wiring instead.
xwire_bias_absent  bias_absent  VSS cparasitic c=10f
xwire_bias_present bias_present VSS cparasitic c=10f
xwire_bias_lost    bias_lost    VSS cparasitic c=30f
.ends frelto_clamp
