Frelto settling of a 0.4 V step in unity gain
.param vdd=3.3
.param chop=0
.param fast=1

* TIMING
* Slow mode settles in about 200 ns, so its windows are ten times longer.
.param half_period={fast ? 100n : 1u}
.param rise_start=10n
.param fall_start={rise_start + half_period}
.param stop_time={fall_start + half_period}
.csparam half_period={half_period}
.csparam rise_start={rise_start}
.csparam fall_start={fall_start}
.csparam stop_time={stop_time}

* SUPPLY, REFERENCE AND MODE
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u
vmode mode_drive 0 {fast*vdd}
rmode mode_drive mode 1k
vchop chop_drive 0 {chop*vdd}
rchop chop_drive chop 1k

* INPUT STEP
vstep step_drive 0 pwl(0 0.25 {rise_start} 0.25 {rise_start + 1n} 0.65 {fall_start} 0.65 {fall_start + 1n} 0.25)
rsource step_drive inp 50

* BUFFER AND LOAD
xdut vdd 0 inp out out iref mode chop frelto
cload out 0 2p

.tran 0.1n {stop_time} 0 {half_period/2000}

.control
run

* WAVEFORM
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(inp) v(out)

let settle_signal = v(out)
let settle_band = 0.4m
let least_excursion = 0.2
set result = t_settle_ns

set label = rising
let edge_mid = rise_start + 0.5n
let window_end = fall_start
let average_from = fall_start - half_period/5
.include settling.inc

set label = falling
let edge_mid = fall_start + 0.5n
let window_end = stop_time
let average_from = stop_time - half_period/5
.include settling.inc
.endc

.end
