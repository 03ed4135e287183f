Frelto supply current at idle
.param vdd=3.3
.param chop=0
.param fast=1
.param stop_time=1u

* SUPPLY, REFERENCE AND MODE
* The reference has its own source, so i(vsupply) is the buffer's current alone.
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u
vmode mode_drive 0 {fast*vdd}
rmode mode_drive mode 1k
vchop chop_drive 0 {chop*vdd}
rchop chop_drive chop 1k

* INPUT
vinp input_drive 0 dc 0.45
rsource input_drive inp 50

* BUFFER AND LOAD
xdut vdd 0 inp out out iref mode chop frelto
cload out 0 2p

* IDLE CURRENT
.tran 1n {stop_time}
.meas tran supply_amps avg i(vsupply) from={stop_time - 200n} to={stop_time}
.meas tran idd_ua param='-supply_amps*1e6'

.end
