Frelto open-loop gain by DC servo over input common mode and output level
.param vdd=3.3
.param fast=1
.csparam supply_level={vdd}

* SUPPLY, REFERENCE AND MODE
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u
vmode mode_drive 0 {fast*vdd}
rmode mode_drive mode 1k

* INPUT
vinp input_drive 0 dc 0.45 ac 1
rsource input_drive inp 50

* BUFFER, LOAD AND SERVO
xdut vdd 0 inp inn out iref mode frelto
cload out 0 2p
.include servo.inc

.control
let levels = vector(3)
let levels[0] = 0.2
let levels[1] = supply_level/2
let levels[2] = supply_level - 0.3

foreach level_index 0 1 2
  foreach common_mode_mv 250 450 650
    let common_mode = $common_mode_mv/1000
    let target = levels[$level_index]
    .include servo_point.inc

*   Saturation margins of the output-side summing branch. PSP gives vds and vdss of a PMOS as positive magnitudes.
    let margin_sink_mv = 1000*(@n.xdut.xfc.xsink_right.nsg13_hv_nmos[vds] - @n.xdut.xfc.xsink_right.nsg13_hv_nmos[vdss])
    let margin_ncas_mv = 1000*(@n.xdut.xfc.xncas_right.nsg13_hv_nmos[vds] - @n.xdut.xfc.xncas_right.nsg13_hv_nmos[vdss])
    let margin_top_mv = 1000*(@n.xdut.xfc.xtop_right.nsg13_hv_pmos[vds] - @n.xdut.xfc.xtop_right.nsg13_hv_pmos[vdss])
    let margin_pcas_mv = 1000*(@n.xdut.xfc.xpcas_right.nsg13_hv_pmos[vds] - @n.xdut.xfc.xpcas_right.nsg13_hv_pmos[vdss])
    print margin_sink_mv margin_ncas_mv margin_top_mv margin_pcas_mv
  end
end
.endc

.end
