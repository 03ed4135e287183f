Frelto recovery after a change from slow to fast mode
.param vdd=3.3

* TIMING
.param switch_start=50n
.param stop_time={switch_start + 400n}
.csparam switch_start={switch_start}
.csparam stop_time={stop_time}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u

* MODE EDGE
vmode mode_drive 0 pwl(0 0 {switch_start} 0 {switch_start + 1n} {vdd})
rmode mode_drive mode 1k

* INPUT
vinp input_drive 0 dc 0.45
rsource input_drive inp 50

* BUFFER AND LOAD
xdut vdd 0 inp out out iref mode frelto
cload out 0 2p

.tran 0.1n {stop_time} 0 0.2n

.control
run
let settle_signal = v(out)
let settle_band = 0.4m
* The output may never leave the band, which counts as no recovery time.
let least_excursion = 0
set result = t_recover_ns
set label = mode_change
let edge_mid = switch_start + 0.5n
let window_end = stop_time
let average_from = stop_time - 80n
.include settling.inc
.endc

.end
