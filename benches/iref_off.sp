Frelto supply current after the reference is removed
.param vdd=3.3
.param fast=1
.param off_time=1u
.param edge_time=10n
.param read_delay=10u
.param read_window=500n
.param stop_time={off_time + read_delay}

* SUPPLY, REFERENCE AND MODE
* The buffer settles with its 10 uA reference, then IREF falls to zero while the mode stays as given.
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref pwl(0 10u {off_time} 10u {off_time + edge_time} 0)
vmode mode_drive 0 {fast*vdd}
rmode mode_drive mode 1k

* INPUT
vinp input_drive 0 dc 0.45
rsource input_drive inp 50

* BUFFER AND LOAD
xdut vdd 0 inp out out iref mode frelto
cload out 0 2p

* SUPPLY CURRENT WITHOUT THE REFERENCE
.tran 1n {stop_time}
.meas tran off_supply_amps avg i(vsupply) from={stop_time - read_window} to={stop_time}
.meas tran idd_off_ua param='-off_supply_amps*1e6'

.end
