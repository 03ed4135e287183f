Open-loop servo on an ideal amplifier of known gain
.param vdd=3.3
.param gain=2000
.param output_floor=-10
.csparam supply_level={vdd}

* STAND-IN AMPLIFIER
* A pole at 1 kHz leaves the gain at 1 Hz within 0.0001 dB of its DC value but not at higher frequencies.
* Below output_floor the output moves a thousand times slower, so it cannot come down to the target.
.subckt ideal_amplifier vdd vss inp inn out iref mode
eamp pole_in vss inp inn {gain}
rpole pole_in pole 1k
cpole pole vss 159.15n
bbuffer out vss v = v(pole) > {output_floor} ? v(pole) : {output_floor} + 1m*(v(pole) - {output_floor})
rsupply vdd vss 10k
rref iref vss 10k
rmode mode vss 1meg
.ends ideal_amplifier

* SUPPLY, REFERENCE AND MODE
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u
vmode mode_drive 0 {vdd}
rmode mode_drive mode 1k

* INPUT
vinp input_drive 0 dc 0.45 ac 1
rsource input_drive inp 50

* AMPLIFIER, LOAD AND SERVO
xdut vdd 0 inp inn out iref mode ideal_amplifier
cload out 0 2p
.include benches/servo.inc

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
    .include benches/servo_point.inc
  end
end
.endc

.end
