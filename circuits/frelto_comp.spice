* Frelto Miller compensation, switched per mode
.subckt frelto_comp VDD VSS OUT GP GN MODE_F MODE_S

* P SIDE
* The bottom plate (MINUS) sits on OUT, the low-impedance end, to keep its substrate capacitance off GP.
xcc_p      zero_p OUT cap_cmim w=31.6u l=31.6u            ; 1.5 pF, half of the 3 pF Miller capacitance: 53 V/us from the 160 uA tail, margin kept at fast_cold
xrz_p      zero_p split_p VSS rsil w=1u l=120u            ; 840 ohm, above 1/gm of MPO (330 ohm), zero near the second pole
xrz_p_slow split_p GP VSS rsil w=0.5u l=140u              ; 1.9 kohm added in slow mode, where MPO gm is 8 x lower
xsw_p      split_p MODE_S GP VDD sg13_hv_pmos w=160u l=0.4u ng=16   ; shorts the slow segment in fast mode, 44 ohm at 2.5 V Vsg
xdum_p     GP MODE_F GP VDD sg13_hv_pmos w=80u l=0.4u ng=8          ; half-size dummy on the opposite phase takes back the switch charge

* N SIDE
xcc_n      zero_n OUT cap_cmim w=31.6u l=31.6u            ; 1.5 pF
xrz_n      zero_n split_n VSS rsil w=1u l=120u            ; 840 ohm, above 1/gm of MNO (230 ohm)
xrz_n_slow split_n GN VSS rsil w=0.5u l=140u              ; 1.9 kohm added in slow mode
xsw_n      split_n MODE_F GN VSS sg13_hv_nmos w=50u l=0.5u ng=5     ; 40 ohm at 2.5 V Vgs
xdum_n     GN MODE_S GN VSS sg13_hv_nmos w=25u l=0.5u ng=5          ; half-size dummy, as xdum_p
.ends frelto_comp
