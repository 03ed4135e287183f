Frelto input offset at 0.45 V from a settled transient
.param vdd=3.3
.param chop=0
.param fast=1
.param stop_time={fast ? 300n : 1u}

* SUPPLY, REFERENCE AND MODE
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

* IDLE OUTPUT
* A failed operating point falls back to a transient one without notice, so the offset is
* read at the end of a transient rather than from .op.
.tran 1n {stop_time}
.meas tran offset_volts avg par('v(out)-v(inp)') from={0.9*stop_time} to={stop_time}
.meas tran vos_mv param='offset_volts*1000'

.end
