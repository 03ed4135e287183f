* Frelto bias bank: 1x/8x reference, bias lines and mode decode
.subckt frelto_bias VDD VSS IREF MODE NBIAS NSINK NCAS PBIAS PCAS VBP VBN MODE_F MODE_S BIAS_PRESENT

* MODE PULL-DOWN AND DECODE
* An open MODE pin is pulled low, so it selects slow mode and the first inverter draws no crowbar current.
* xpull draws 0.85 uA (slow_hot) to 1.42 uA (fast_cold) in fast mode and nothing in slow mode, where MODE sits at
* VSS (operating point of the supply bench, schematic, commit 87a4f17).
xpull      MODE NBIAS VSS VSS         sg13_hv_nmos w=1u  l=1u   ; one twentieth of a unit
xinv_s_p   MODE_S MODE VDD VDD       sg13_hv_pmos w=2u  l=0.5u   ; static decode, twice the NMOS width for a mid-rail threshold
xinv_s_n   MODE_S MODE VSS VSS       sg13_hv_nmos w=1u  l=0.5u   ; minimum useful width, the load is a few gates
xinv_f_p   MODE_F MODE_S VDD VDD     sg13_hv_pmos w=2u  l=0.5u   ; as xinv_s_p
xinv_f_n   MODE_F MODE_S VSS VSS     sg13_hv_nmos w=1u  l=0.5u   ; as xinv_s_n

* LATE SLOW SELECT
* The slow-mode additions to the cascode lines close on slow_late, which rises through a weak PMOS and passes
* 0.7 V 11.5 ns (tt) to 20.6 ns (slow_hot) after MODE_S crosses mid-supply, and 7.6 ns at fast_cold (fast-to-slow
* edge of a copy of the modeswitch bench, schematic, commit 87a4f17). Closed at once, they ran at the fast NBIAS
* and kicked NCAS 0.3 V high; closed 80 ns late at slow_hot, they stepped NCAS after the output had settled and
* added 55 ns to the recovery. slow_late falls as fast as MODE_S, so the additions open before NBIAS rises at a
* slow-to-fast change.
xlate_p    slow_late MODE_F VDD VDD  sg13_hv_pmos w=0.3u l=5u   ; weak pull-up, about 2 uA into slow_late at slow_hot
xlate_n    slow_late MODE_F VSS VSS  sg13_hv_nmos w=1u  l=0.5u  ; as xinv_s_n
xlate_cap  slow_late VSS cap_cmim w=6u l=6u                      ; 54 fF sets the delay with xlate_p

* REFERENCE DIODE
* Eight cascoded units share 10 uA in slow mode. In fast mode seven are cut off at the top, so the one left runs
* at 8 x the density and every mirror output follows. Each unit has its own cascode, so the cascode density, and
* with it the unit drain voltage, also scales by eight.
* The units' drains meet at IREF, and a follower drives their gates and every mirror gate on NBIAS (about
* 1.5 pF), so the 10 uA reference need not charge that line at a mode change. The loop through the follower and
* the units has its dominant pole on IREF. The follower's current falls eightfold in slow mode and its pole with
* it, so a second capacitor joins ccomp there.
* While the reference is missing, the slow-mode capacitor is cut off IREF and keeps its charge, so a returning
* reference charges only xccomp. Left on IREF, it took 390 ns (tt) to 440 ns (slow_hot) for OUT to come back in
* slow mode after a 10 us loss, against 274 and 382 ns cut off (schematic, iref_return bench, commit 4d92e53).
* The folding sinks sit on NSINK, a line of their own with about 800 um2 of sink gate, driven by a second
* follower. A follower pulls its line up hard and lets it down only at its load current, so at a fast-to-slow
* change the sinks fall after the tail, and at a slow-to-fast change they rise with NBIAS, ahead of the tail. On
* NBIAS with the tail lagging, the folding nodes rose to the tail and the pair kept 2 mV for 50 ns.
* Both followers are 1 um long. With both at 0.5 um, NSINK sat 2.23 mV sigma from NBIAS over 12 mismatch samples
* at slow_hot in slow mode (1.88 mV over 30), mostly from the 5 um2 NSINK follower, and the sink current moved
* with it. At 1 um they keep NSINK within 0.61 mV sigma of NBIAS over the same 12 samples (0.96 mV over 30), and
* within 15 uV of it at every corner in both modes. xfollow_sink alone at 1 um put NSINK 3 to 29 mV below NBIAS
* over the corners, because the threshold depends on the length. Operating points of the supply bench's circuit,
* schematic, commit 87a4f17, and commit 0015112 for the 0.5 um and mixed-length figures.
xfollow    VDD IREF NBIAS VSS        sg13_hv_nmos w=80u l=1u ng=8       ; same length as xfollow_sink; NBIAS follows IREF to 225 MHz at tt in fast mode (AC deck, commit 87a4f17)
xfollow_sink VDD IREF NSINK VSS      sg13_hv_nmos w=20u l=1u ng=2       ; a quarter of xfollow with a quarter of its load, so NSINK sits at NBIAS
xfollow_sink_load NSINK NSINK VSS VSS sg13_hv_nmos w=40u l=1u ng=4      ; two units as a diode: 21 to 22 uA fast, 2.6 to 2.8 uA slow. One and a half units would save 5.4 uA fast and 0.7 uA slow (supply bench, tt) but took the return to slow mode from 74 to 145 ns at slow_hot (modeswitch, commit 87a4f17 with that load)
xfollow_load NBIAS NBIAS VSS VSS     sg13_hv_nmos w=160u l=1u ng=16     ; eight units as a diode: 84 to 89 uA fast over the corners (schematic, commit 87a4f17)
xccomp     IREF VSS cap_cmim w=12u l=12u                                 ; about 0.22 pF keeps the IREF overshoot under 0.07% in fast mode (helper bench); 14 um, with the 1 um followers, took the slow-to-fast recovery from 66.6 to 73.7 ns at slow_hot (modeswitch, commit 87a4f17 with that size)
xcomp_gate IREF MODE_S comp_switch VSS sg13_hv_nmos w=4u l=0.5u ng=1    ; switch, as xgate1
xcomp_present comp_switch BIAS_PRESENT comp_slow VSS sg13_hv_nmos w=4u l=0.5u ng=1 ; as xcomp_gate, open while the reference is missing
xccomp_slow comp_slow VSS cap_cmim w=24u l=24u                           ; 0.9 pF more in slow mode, off the line at a slow-to-fast change
xcas0      IREF NCAS unit0 VSS      sg13_hv_nmos w=10u l=0.5u ng=1      ; same density as the folding cascodes in both modes
xunit0     unit0 NBIAS VSS VSS       sg13_hv_nmos w=20u l=1u ng=2        ; NMOS unit: 10 uA fast, 1.25 uA slow
xgate1     IREF MODE_S gated1 VSS   sg13_hv_nmos w=4u l=0.5u ng=1       ; 1.25 uA at full gate drive, a few mV drop
xcas1      gated1 NCAS unit1 VSS    sg13_hv_nmos w=10u l=0.5u ng=1      ; copy of xcas0
xunit1     unit1 NBIAS VSS VSS       sg13_hv_nmos w=20u l=1u ng=2        ; copy of xunit0
xgate2     IREF MODE_S gated2 VSS   sg13_hv_nmos w=4u l=0.5u ng=1       ; copies of xgate1 down to xgate7
xcas2      gated2 NCAS unit2 VSS    sg13_hv_nmos w=10u l=0.5u ng=1      ; copies of xcas0 down to xcas7
xunit2     unit2 NBIAS VSS VSS       sg13_hv_nmos w=20u l=1u ng=2        ; copies of xunit0 down to xunit7
xgate3     IREF MODE_S gated3 VSS   sg13_hv_nmos w=4u l=0.5u ng=1
xcas3      gated3 NCAS unit3 VSS    sg13_hv_nmos w=10u l=0.5u ng=1
xunit3     unit3 NBIAS VSS VSS       sg13_hv_nmos w=20u l=1u ng=2
xgate4     IREF MODE_S gated4 VSS   sg13_hv_nmos w=4u l=0.5u ng=1
xcas4      gated4 NCAS unit4 VSS    sg13_hv_nmos w=10u l=0.5u ng=1
xunit4     unit4 NBIAS VSS VSS       sg13_hv_nmos w=20u l=1u ng=2
xgate5     IREF MODE_S gated5 VSS   sg13_hv_nmos w=4u l=0.5u ng=1
xcas5      gated5 NCAS unit5 VSS    sg13_hv_nmos w=10u l=0.5u ng=1
xunit5     unit5 NBIAS VSS VSS       sg13_hv_nmos w=20u l=1u ng=2
xgate6     IREF MODE_S gated6 VSS   sg13_hv_nmos w=4u l=0.5u ng=1
xcas6      gated6 NCAS unit6 VSS    sg13_hv_nmos w=10u l=0.5u ng=1
xunit6     unit6 NBIAS VSS VSS       sg13_hv_nmos w=20u l=1u ng=2
xgate7     IREF MODE_S gated7 VSS   sg13_hv_nmos w=4u l=0.5u ng=1
xcas7      gated7 NCAS unit7 VSS    sg13_hv_nmos w=10u l=0.5u ng=1
xunit7     unit7 NBIAS VSS VSS       sg13_hv_nmos w=20u l=1u ng=2

* SLOW COMPENSATION HOLD
* In fast mode comp_slow is held on a diode pair fed by two PMOS units, 0.13 to 0.23 V above IREF's slow level,
* or 54 to 72% of the way to its fast level, over the corners. At a fast-to-slow change its charge covers the dip
* of IREF as the gated units reconnect, and the return to slow mode takes the same time however long the fast
* period was. Held to IREF through the 0.3/20 um device that this replaces, comp_slow kept its slow level through
* a 50 ns fast pulse and rose to IREF's fast level over microseconds, and the return took 137 ns after the pulse
* and 130 ns after 3 us in fast mode at slow_hot. It now takes 65 ns and 74 ns there, and at most 97 ns
* (fast_hot, after the pulse). Modeswitch bench and a copy with 3 us in fast mode, schematic, commit 87a4f17.
xhold_source hold_top PBIAS VDD VDD   sg13_hv_pmos w=20u l=1u ng=2      ; two PMOS units, 20.5 uA in fast mode; one unit, with the diodes halved, took 108 ns after the pulse at slow_hot
xhold_enable comp_slow MODE_S hold_top VDD sg13_hv_pmos w=2u l=0.5u ng=1 ; open in slow mode
xhold_level comp_slow comp_slow hold_mid VSS sg13_hv_nmos w=80u l=0.5u ng=8 ; sets the held level with xhold_diode
xhold_diode hold_mid hold_mid hold_foot VSS sg13_hv_nmos w=30u l=1u ng=3 ; one and a half units
xhold_foot hold_foot MODE_F VSS VSS   sg13_hv_nmos w=4u l=0.5u ng=1     ; open in slow mode, so the diodes draw nothing from IREF

* PBIAS LINE
* PMOS unit (10 uA fast) in wide-swing form, fed by one NMOS unit. Their drains meet at pb_ref, and a PMOS
* follower drives PBIAS, as xfollow drives NBIAS, so the tail follows NBIAS within a few ns. With the unit as a
* plain diode, PBIAS took 50 ns to rise at a fast-to-slow change. The loop's dominant pole is on pb_ref.
* The follower's load sets how fast PBIAS rises at a fast-to-slow change and where the follower's pole sits. With
* three units the loop, opened at xpb_unit's gate, keeps 62.9 deg or more (crossing at 33 to 46 MHz in fast
* mode), the return to slow mode takes at most 97 ns and the pair keeps 395 mV (fast_hot). Two units left the
* loop 57.1 deg (fast_cold, fast mode) and took the return to 126 ns at slow_hot, and four took it to 119 ns
* there. Modeswitch and pair_switch benches and an AC deck with the loop opened, schematic, commit 87a4f17 and
* that load.
xpb_unit   pb_drain PBIAS VDD VDD    sg13_hv_pmos w=10u l=1u ng=1    ; PMOS unit, same density as the tail
xpb_cas    pb_ref PCAS pb_drain VDD  sg13_hv_pmos w=20u l=0.5u ng=2  ; same density as the tail cascode
xpb_ncas   pb_ref NCAS pb_sink VSS   sg13_hv_nmos w=10u l=0.5u ng=1  ; same density as the folding cascodes
xpb_sink   pb_sink NBIAS VSS VSS      sg13_hv_nmos w=20u l=1u ng=2    ; one NMOS unit
xpb_follow VSS pb_ref PBIAS VDD       sg13_hv_pmos w=80u l=0.5u ng=8  ; wide, near weak inversion, so PBIAS takes most of pb_ref's swing
xpb_load   PBIAS PBIAS VDD VDD        sg13_hv_pmos w=30u l=1u ng=3    ; three PMOS units as a diode: 30.5 uA fast, 3.8 uA slow, 10.2 uA and 1.3 uA less than four (supply bench, tt)
xpb_cap    pb_ref VDD cap_cmim w=5u l=5u                              ; 37.5 fF: PBIAS overshoots 0.3 to 0.7% on a 10% IREF step (schematic, commit 87a4f17); 0.15 pF took 180 ns to settle hot

* PCAS LINE
* Wide-swing bias cell of the top mirror: xpc_top copies a top device at its density, with its gate on PCAS so
* that it runs in triode, and xpc_cas is a cascode copy at fourteen times the density. In weak inversion the
* cell alone leaves the top devices too little vsd, so slow mode adds about 1.1 uA to the branch. At 0.5 um
* length the addition grew at fast_hot and left xpcas_left 33 mV of margin there over the mismatch samples.
xpc_top    pc_mid PCAS VDD VDD       sg13_hv_pmos w=9.6u l=0.5u ng=2     ; 0.5 uA/um2 fast, the top devices' density
xpc_cas    PCAS PCAS pc_mid VDD      sg13_hv_pmos w=1.2u l=0.5u ng=1    ; overdrive on top of the cascodes' own sets the top margin
xpc_ncas   PCAS NCAS pc_sink VSS     sg13_hv_nmos w=10u l=0.5u ng=1     ; as xpb_ncas
xpc_sink   pc_sink NBIAS VSS VSS      sg13_hv_nmos w=20u l=1u ng=2       ; one NMOS unit
xpc_gate   pc_sink slow_late pc_slow VSS sg13_hv_nmos w=4u l=0.5u ng=1     ; switch, as xgate1
xpc_slow   pc_slow NBIAS VSS VSS      sg13_hv_nmos w=18u l=1u ng=2       ; unit length, so it tracks the units; 22 um left xpcas_left 50 mV at fast_hot, 18 um keeps both cascodes and tops over 55 mV

* NCAS LINE
* Built from NBIAS alone through its own PMOS mirror, so no bias line depends on another in a loop and there is
* no zero-current state. The same wide-swing cell as PCAS, on the folding sinks.
xnc_sink   nc_mirror NBIAS VSS VSS    sg13_hv_nmos w=20u l=1u ng=2       ; one NMOS unit, uncascoded; NCAS only needs to be near its level
xnc_gate   nc_mirror slow_late nc_slow VSS sg13_hv_nmos w=4u l=0.5u ng=1   ; switch, as xgate1
xnc_slow   nc_slow NBIAS VSS VSS      sg13_hv_nmos w=40u l=1u ng=4       ; two units, 3.1 to 3.9 uA more in slow mode; one unit left the sinks 37 mV at slow_cold
xnc_mirror nc_mirror nc_mirror VDD VDD sg13_hv_pmos w=10u l=1u ng=1     ; PMOS unit as a diode
xnc_source NCAS nc_mirror VDD VDD    sg13_hv_pmos w=10u l=1u ng=1       ; copy of xnc_mirror
xnc_bottom nc_mid NCAS VSS VSS       sg13_hv_nmos w=20u l=1u ng=2       ; 0.5 uA/um2 fast, the sinks' density
xnc_cas    NCAS NCAS nc_mid VSS      sg13_hv_nmos w=0.8u l=0.5u ng=1    ; as xpc_cas

* CLASS-AB STACK CURRENTS
xvbn_src   vbn_drain PBIAS VDD VDD   sg13_hv_pmos w=20u l=1u ng=2    ; two PMOS units into the VBN stack
xvbn_cas   VBN PCAS vbn_drain VDD    sg13_hv_pmos w=40u l=0.5u ng=4  ; same density as the tail cascode
xvbp_cas   VBP NCAS vbp_sink VSS     sg13_hv_nmos w=20u l=0.5u ng=2  ; same density as the folding cascodes
xvbp_sink  vbp_sink NBIAS VSS VSS     sg13_hv_nmos w=40u l=1u ng=4    ; two NMOS units out of the VBP stack

* ESTIMATED WIRE LOAD
xwire_pb_ref    pb_ref    VSS cparasitic c=8f
xwire_slow_late slow_late VSS cparasitic c=10f
.ends frelto_bias
