Frelto recovery after a change of mode, slow to fast and back, then a short fast pulse
.param vdd=3.3
.param chop=0

* TIMING
* The pulse starts once the single fast-to-slow change has had its full window.
.param to_fast=50n
.param to_slow={to_fast + 400n}
.param pulse_start={to_slow + 800n}
.param pulse_width=50n
.param stop_time={pulse_start + pulse_width + 800n}
.csparam to_fast={to_fast}
.csparam to_slow={to_slow}
.csparam pulse_start={pulse_start}
.csparam pulse_end={pulse_start + pulse_width}
.csparam stop_time={stop_time}
.csparam supply_level={vdd}
.param input_level=0.45
.csparam input_level={input_level}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u

* MODE EDGES
vmode mode_drive 0 pwl(0 0 {to_fast} 0 {to_fast + 1n} {vdd} {to_slow} {vdd} {to_slow + 1n} 0
+ {pulse_start} 0 {pulse_start + 1n} {vdd} {pulse_start + pulse_width} {vdd} {pulse_start + pulse_width + 1n} 0)
rmode mode_drive mode 1k
vchop chop_drive 0 {chop*vdd}
rchop chop_drive chop 1k

* INPUT
vinp input_drive 0 dc {input_level}
rsource input_drive inp 50

* BUFFER AND LOAD
xdut vdd 0 inp out out iref mode chop frelto
cload out 0 2p

.tran 0.1n {stop_time} 0 0.2n

.control
run
let settle_signal = v(out)
let settle_band = 0.4m
* The output may never leave the band, which counts as no recovery time, but it must sit at the input's level.
let least_excursion = 0

* MODE LEVELS
* A MODE edge that never comes leaves the output still, which would read as an instant recovery, so MODE must
* sit on the far side of mid-supply through every period.
let mode_threshold = supply_level/2
let fast_from = to_fast + 2n
let slow_from = to_slow + 2n
let pulse_from = pulse_start + 2n
let after_from = pulse_end + 2n
meas tran mode_before max v(mode) from=0 to=$&to_fast
meas tran mode_fast min v(mode) from=$&fast_from to=$&to_slow
meas tran mode_slow max v(mode) from=$&slow_from to=$&pulse_start
meas tran mode_pulse min v(mode) from=$&pulse_from to=$&pulse_end
meas tran mode_after max v(mode) from=$&after_from to=$&stop_time
if mode_before > mode_threshold or mode_slow > mode_threshold or mode_after > mode_threshold
  echo "Error: MODE is not low through a slow period"
end
if mode_fast < mode_threshold or mode_pulse < mode_threshold
  echo "Error: MODE is not high through a fast period or the pulse"
end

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
set result = t_recover_slow_single_ns
set label = to_slow
let edge_mid = to_slow + 0.5n
let window_end = pulse_start
let average_from = pulse_start - 150n
.include settling.inc
let excursion_to_slow_mv = 1000*excursion_to_slow
if abs(final_to_slow - input_level) > 10m
  echo "Error: to_slow: the output does not follow the input"
end
print excursion_to_slow_mv

* BACK TO SLOW AFTER THE PULSE
set result = t_recover_slow_pulse_ns
set label = after_pulse
let edge_mid = pulse_end + 0.5n
let window_end = stop_time
let average_from = stop_time - 150n
.include settling.inc
let excursion_after_pulse_mv = 1000*excursion_after_pulse
if abs(final_after_pulse - input_level) > 10m
  echo "Error: after_pulse: the output does not follow the input"
end
print excursion_after_pulse_mv

* WORSE OF THE TWO RETURNS TO SLOW MODE
let t_recover_slow_ns = t_recover_slow_single_ns
if t_recover_slow_pulse_ns > t_recover_slow_single_ns
  let t_recover_slow_ns = t_recover_slow_pulse_ns
end
print t_recover_slow_ns
.endc

.end
