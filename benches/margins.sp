Frelto saturation margins of the summing branches and the tail over the servo grid
.param vdd=3.3
.param chop=0
.param fast=1
.csparam supply_level={vdd}

* SUPPLY, REFERENCE AND MODE
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u
vmode mode_drive 0 {fast*vdd}
rmode mode_drive mode 1k
vchop chop_drive 0 {chop*vdd}
rchop chop_drive chop 1k

* INPUT
vinp input_drive 0 dc 0.45 ac 1
rsource input_drive inp 50

* BUFFER, LOAD AND SERVO
xdut vdd 0 inp inn out iref mode chop frelto
cload out 0 2p
.include servo.inc

.control
let levels = vector(3)
let levels[0] = 0.2
let levels[1] = supply_level/2
let levels[2] = supply_level - 0.3

* Device probes only work on the schematic, where the devices keep their hierarchical names.
foreach device xsink_left xsink_right xncas_left xncas_right xtop_left xtop_right xpcas_left xpcas_right xtail
  let least_$device = 1e6
end

foreach level_index 0 1 2
  foreach common_mode_mv 250 450 650
    let common_mode = $common_mode_mv/1000
    let target = levels[$level_index]
    let servo_gain = 0
    .include servo_point.inc

*   PSP gives vds and vdss of a PMOS as positive magnitudes. ngspice expands no variable inside @, so
*   every device has its own line.
    let point_xsink_left = 1000*(@n.xdut.xfc.xsink_left.nsg13_hv_nmos[vds] - @n.xdut.xfc.xsink_left.nsg13_hv_nmos[vdss])
    let point_xsink_right = 1000*(@n.xdut.xfc.xsink_right.nsg13_hv_nmos[vds] - @n.xdut.xfc.xsink_right.nsg13_hv_nmos[vdss])
    let point_xncas_left = 1000*(@n.xdut.xfc.xncas_left.nsg13_hv_nmos[vds] - @n.xdut.xfc.xncas_left.nsg13_hv_nmos[vdss])
    let point_xncas_right = 1000*(@n.xdut.xfc.xncas_right.nsg13_hv_nmos[vds] - @n.xdut.xfc.xncas_right.nsg13_hv_nmos[vdss])
    let point_xtop_left = 1000*(@n.xdut.xfc.xtop_left.nsg13_hv_pmos[vds] - @n.xdut.xfc.xtop_left.nsg13_hv_pmos[vdss])
    let point_xtop_right = 1000*(@n.xdut.xfc.xtop_right.nsg13_hv_pmos[vds] - @n.xdut.xfc.xtop_right.nsg13_hv_pmos[vdss])
    let point_xpcas_left = 1000*(@n.xdut.xfc.xpcas_left.nsg13_hv_pmos[vds] - @n.xdut.xfc.xpcas_left.nsg13_hv_pmos[vdss])
    let point_xpcas_right = 1000*(@n.xdut.xfc.xpcas_right.nsg13_hv_pmos[vds] - @n.xdut.xfc.xpcas_right.nsg13_hv_pmos[vdss])
    let point_xtail = 1000*(@n.xdut.xfc.xtail.nsg13_hv_pmos[vds] - @n.xdut.xfc.xtail.nsg13_hv_pmos[vdss])
    foreach device xsink_left xsink_right xncas_left xncas_right xtop_left xtop_right xpcas_left xpcas_right xtail
      if point_$device < least_$device
        let least_$device = point_$device
      end
    end
  end
end

* LEAST OF ALL
let margin_least_mv = 1e6
foreach device xsink_left xsink_right xncas_left xncas_right xtop_left xtop_right xpcas_left xpcas_right xtail
  let margin_$device = least_$device
  print margin_$device
  if least_$device < margin_least_mv
    let margin_least_mv = least_$device
  end
end
print margin_least_mv
.endc

.end
