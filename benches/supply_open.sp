Frelto supply current with the MODE and CHOP pins left open
.param vdd=3.3
.param stop_time=2u

* SUPPLY AND REFERENCE
* MODE and CHOP are left unconnected: the buffer's own pull-downs must select slow mode and park the choppers
* with no crowbar current.
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u

* INPUT
vinp input_drive 0 dc 0.45
rsource input_drive inp 50

* BUFFER AND LOAD
xdut vdd 0 inp out out iref mode chop frelto
cload out 0 2p

* IDLE CURRENT
.tran 1n {stop_time}
.meas tran open_supply_amps avg i(vsupply) from={stop_time - 200n} to={stop_time}
.meas tran idd_ua param='-open_supply_amps*1e6'

.end
