Frelto open-loop gain by DC servo over input common mode and output level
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
let levels = vector(4)
let levels[0] = 0.2
let levels[1] = 0.45
let levels[2] = supply_level/2
let levels[3] = supply_level - 0.3

foreach level_index 0 1 2 3
  foreach common_mode_mv 250 450 650
    let common_mode = $common_mode_mv/1000
    let target = levels[$level_index]
    let servo_gain = 1
    .include servo_point.inc

  end
end
.endc

.end
