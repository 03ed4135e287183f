Frelto recovery after a change of mode, slow to fast and back
.param vdd=3.3

* TIMING
.param to_fast=50n
.param to_slow={to_fast + 400n}
.param stop_time={to_slow + 800n}
.csparam to_fast={to_fast}
.csparam to_slow={to_slow}
.csparam stop_time={stop_time}
.param input_level=0.45
.csparam input_level={input_level}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u

* MODE EDGES
vmode mode_drive 0 pwl(0 0 {to_fast} 0 {to_fast + 1n} {vdd} {to_slow} {vdd} {to_slow + 1n} 0)
rmode mode_drive mode 1k

* INPUT
vinp input_drive 0 dc {input_level}
rsource input_drive inp 50

* BUFFER AND LOAD
xdut vdd 0 inp out out iref mode frelto
cload out 0 2p

.tran 0.1n {stop_time} 0 0.2n

.control
run
let settle_signal = v(out)
let settle_band = 0.4m
* The output may never leave the band, which counts as no recovery time, but it must sit at the input's level.
let least_excursion = 0

* SLOW TO FAST
set result = t_recover_ns
set label = to_fast
let edge_mid = to_fast + 0.5n
let window_end = to_slow
let average_from = to_slow - 80n
.include settling.inc
let excursion_to_fast_mv = 1000*excursion_to_fast
if abs(final_to_fast - input_level) > 10m
  echo "Error: to_fast: the output does not follow the input"
end
print excursion_to_fast_mv

* FAST TO SLOW
set result = t_recover_slow_ns
set label = to_slow
let edge_mid = to_slow + 0.5n
let window_end = stop_time
let average_from = stop_time - 150n
.include settling.inc
let excursion_to_slow_mv = 1000*excursion_to_slow
if abs(final_to_slow - input_level) > 10m
  echo "Error: to_slow: the output does not follow the input"
end
print excursion_to_slow_mv
.endc

.end
