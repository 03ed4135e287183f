Frelto reference helper loop: response of IREF to a 10% step of the reference current
.param vdd=3.3
.param chop=0
.param fast=1
.param step_start=200n
.param stop_time={step_start + 1.5u}
.csparam step_start={step_start}
.csparam stop_time={stop_time}

* SUPPLY, REFERENCE STEP AND MODE
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref pwl(0 10u {step_start} 10u {step_start + 1n} 11u)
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

.tran 0.1n {stop_time} 0 0.5n

.control
run
let step_signal = v(iref)
set result = helper_overshoot_pct
let step_from = step_start
let step_end = stop_time
.include overshoot.inc
.endc

.end
