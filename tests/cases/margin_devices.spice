* STAND-IN BUFFER WITH KNOWN DRAIN VOLTAGES
* An amplifier of gain 10000 that the servo can place, and, in an xfc block under the names that the margins
* bench probes, nine kit devices. Every NMOS has the same gate and source voltages, and so has every PMOS, so
* within a type vdss is one value and the margins differ by the drain voltages set here. Two NMOS and two PMOS
* drains follow OUT in opposite senses, so their least margins fall at opposite ends of the servo grid.
* n_shift and p_shift move all drains of a type, to choose which type holds the least margin of all.
.param n_shift=0
.param p_shift=0
.lib cornerMOShv.lib mos_tt

.subckt margin_devices vdd vss out
* NMOS: vgs 0.9 V, vds as written
vgate_n gate_n vss 0.9
vsink_left   d_sink_left  vss {0.60 + n_shift}
vsink_right  d_sink_right vss {0.70 + n_shift}
bncas_left   d_ncas_left  vss v = 0.30 + {n_shift} + 0.1*v(out)
bncas_right  d_ncas_right vss v = 0.70 + {n_shift} - 0.1*v(out)
xsink_left   d_sink_left  gate_n vss vss sg13_hv_nmos w=10u l=1u
xsink_right  d_sink_right gate_n vss vss sg13_hv_nmos w=10u l=1u
xncas_left   d_ncas_left  gate_n vss vss sg13_hv_nmos w=10u l=1u
xncas_right  d_ncas_right gate_n vss vss sg13_hv_nmos w=10u l=1u
* PMOS: vsg 0.9 V, vsd as written
vgate_p vdd gate_p 0.9
vtop_left    vdd d_top_left   {0.55 + p_shift}
vtop_right   vdd d_top_right  {0.65 + p_shift}
bpcas_left   d_pcas_left  vss v = v(vdd) - (0.25 + {p_shift} + 0.1*v(out))
bpcas_right  d_pcas_right vss v = v(vdd) - (0.80 + {p_shift} - 0.1*v(out))
vtail        vdd d_tail       {0.45 + p_shift}
xtop_left    d_top_left   gate_p vdd vdd sg13_hv_pmos w=10u l=1u
xtop_right   d_top_right  gate_p vdd vdd sg13_hv_pmos w=10u l=1u
xpcas_left   d_pcas_left  gate_p vdd vdd sg13_hv_pmos w=10u l=1u
xpcas_right  d_pcas_right gate_p vdd vdd sg13_hv_pmos w=10u l=1u
xtail        d_tail       gate_p vdd vdd sg13_hv_pmos w=10u l=1u
.ends margin_devices

.subckt frelto vdd vss inp inn out iref mode chop
* A pole at 1 kHz leaves the gain at 1 Hz at its DC value, as in the servo case.
eamp pole_in vss inp inn 10000
rpole pole_in pole 1k
cpole pole vss 159.15n
eout out vss pole vss 1
rref iref vss 10k
rmode mode vss 1meg
xfc vdd vss out margin_devices
.ends frelto
