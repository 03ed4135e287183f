* Frelto Miller compensation, switched per mode
.subckt frelto_comp VDD VSS OUT GP GN MODE_F MODE_S

* P SIDE
* Each nulling resistor is drawn as a chain of rsil segments, and every segment adds its own heads, so the
* schematic carries the same segments as the layout.
* The bottom plate (MINUS) sits on OUT, the low-impedance end, to keep its substrate capacitance off GP.
xcc_p      zero_p OUT cap_cmim w=33.2u l=33.2u            ; 1.65 pF, half of the 3.3 pF Miller capacitance: 48 V/us from the 160 uA tail. 1.5 pF left 57.2 deg at fast_cold in fast mode once the choppers loaded GP, GN, XL and YL
xrz_p1     zero_p rz_p1 VSS rsil w=1u l=25u            ; 1.09 kohm in six 25 um segments, as drawn, above 1/gm of MPO (330 ohm), zero near the second pole; six 20 um segments (878 ohm) gave 4 deg less with the choppers
xrz_p2     rz_p1 rz_p2 VSS rsil w=1u l=25u             ; xrz_p2 to xrz_p6: the other segments of xrz_p1's resistor
xrz_p3     rz_p2 rz_p3 VSS rsil w=1u l=25u
xrz_p4     rz_p3 rz_p4 VSS rsil w=1u l=25u
xrz_p5     rz_p4 rz_p5 VSS rsil w=1u l=25u
xrz_p6     rz_p5 split_p VSS rsil w=1u l=25u
xrzs_p1    split_p rzs_p1 VSS rsil w=0.5u l=17.5u      ; 2.03 kohm in eight 17.5 um segments, as drawn, added in slow mode, where MPO gm is 8 x lower
xrzs_p2    rzs_p1 rzs_p2 VSS rsil w=0.5u l=17.5u       ; xrzs_p2 to xrzs_p8: the other segments
xrzs_p3    rzs_p2 rzs_p3 VSS rsil w=0.5u l=17.5u
xrzs_p4    rzs_p3 rzs_p4 VSS rsil w=0.5u l=17.5u
xrzs_p5    rzs_p4 rzs_p5 VSS rsil w=0.5u l=17.5u
xrzs_p6    rzs_p5 rzs_p6 VSS rsil w=0.5u l=17.5u
xrzs_p7    rzs_p6 rzs_p7 VSS rsil w=0.5u l=17.5u
xrzs_p8    rzs_p7 GP VSS rsil w=0.5u l=17.5u
xsw_p      split_p MODE_S GP VDD sg13_hv_pmos w=160u l=0.4u ng=16   ; shorts the slow segment in fast mode, 44 ohm at 2.5 V Vsg
xdum_p     GP MODE_F GP VDD sg13_hv_pmos w=80u l=0.4u ng=8          ; half-size dummy on the opposite phase takes back the switch charge

* N SIDE
xcc_n      zero_n OUT cap_cmim w=33.2u l=33.2u            ; 1.65 pF
xrz_n1     zero_n rz_n1 VSS rsil w=1u l=25u            ; 1.09 kohm in six segments, above 1/gm of MNO (230 ohm)
xrz_n2     rz_n1 rz_n2 VSS rsil w=1u l=25u             ; the other segments
xrz_n3     rz_n2 rz_n3 VSS rsil w=1u l=25u
xrz_n4     rz_n3 rz_n4 VSS rsil w=1u l=25u
xrz_n5     rz_n4 rz_n5 VSS rsil w=1u l=25u
xrz_n6     rz_n5 split_n VSS rsil w=1u l=25u
xrzs_n1    split_n rzs_n1 VSS rsil w=0.5u l=17.5u      ; 2.03 kohm in eight segments, added in slow mode
xrzs_n2    rzs_n1 rzs_n2 VSS rsil w=0.5u l=17.5u       ; the other segments
xrzs_n3    rzs_n2 rzs_n3 VSS rsil w=0.5u l=17.5u
xrzs_n4    rzs_n3 rzs_n4 VSS rsil w=0.5u l=17.5u
xrzs_n5    rzs_n4 rzs_n5 VSS rsil w=0.5u l=17.5u
xrzs_n6    rzs_n5 rzs_n6 VSS rsil w=0.5u l=17.5u
xrzs_n7    rzs_n6 rzs_n7 VSS rsil w=0.5u l=17.5u
xrzs_n8    rzs_n7 GN VSS rsil w=0.5u l=17.5u
xsw_n      split_n MODE_F GN VSS sg13_hv_nmos w=50u l=0.5u ng=5     ; 40 ohm at 2.5 V Vgs
xdum_n     GN MODE_S GN VSS sg13_hv_nmos w=25u l=0.5u ng=5          ; half-size dummy, as xdum_p
.ends frelto_comp
