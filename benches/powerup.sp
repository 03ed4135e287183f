Frelto power-up in either mode
.param vdd=3.3
.param chop=0
.param fast=1
.param ramp_time=1u
.param stop_time={fast ? 2u : 4u}

* SUPPLY, REFERENCE AND MODE
* Supply, reference and mode pin all ramp up together from zero.
vsupply vdd 0 pwl(0 0 {ramp_time} {vdd})
vref_supply ref_supply 0 pwl(0 0 {ramp_time} {vdd})
iref ref_supply iref pwl(0 0 {ramp_time} 10u)
vmode mode_drive 0 pwl(0 0 {ramp_time} {fast*vdd})
rmode mode_drive mode 1k
vchop chop_drive 0 {chop*vdd}
rchop chop_drive chop 1k

* INPUT
vinp input_drive 0 dc 0.45
rsource input_drive inp 50

* BUFFER AND LOAD
xdut vdd 0 inp out out iref mode chop frelto
cload out 0 2p

* OUTPUT AFTER THE RAMP
* uic starts every node at zero, as at a real power-up, rather than at the operating point.
.tran 1n {stop_time} uic
.meas tran powerup_offset_volts avg par('v(out)-v(inp)') from={stop_time - 100n} to={stop_time}
.meas tran powerup_error_mv param='abs(powerup_offset_volts)*1000'

.end
