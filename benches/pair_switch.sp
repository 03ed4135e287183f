Frelto input pair headroom through a change of mode, slow to fast and back
.param vdd=3.3
.param chop=0

* TIMING
.param to_fast=50n
.param to_slow={to_fast + 400n}
.param stop_time={to_slow + 800n}
.csparam to_fast={to_fast}
.csparam to_slow={to_slow}
.csparam stop_time={stop_time}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u

* MODE EDGES
vmode mode_drive 0 pwl(0 0 {to_fast} 0 {to_fast + 1n} {vdd} {to_slow} {vdd} {to_slow + 1n} 0)
rmode mode_drive mode 1k
vchop chop_drive 0 {chop*vdd}
rchop chop_drive chop 1k

* INPUT
vinp input_drive 0 dc 0.45
rsource input_drive inp 50

* BUFFER AND LOAD
xdut vdd 0 inp out out iref mode chop frelto
cload out 0 2p

.tran 0.1n {stop_time} 0 0.2n

.control
run

* PAIR SOURCE-DRAIN VOLTAGE
* The folding nodes are inner nets of the schematic, so this bench runs on the schematic alone.
let vsd_left = v(xdut.xfc.tail) - v(xdut.xfc.fold_left)
let vsd_right = v(xdut.xfc.tail) - v(xdut.xfc.fold_right)

* SLOW TO FAST
meas tran left_to_fast min vsd_left from=$&to_fast to=$&to_slow
meas tran right_to_fast min vsd_right from=$&to_fast to=$&to_slow
let pair_vsd_to_fast_mv = 1000*left_to_fast
if right_to_fast < left_to_fast
  let pair_vsd_to_fast_mv = 1000*right_to_fast
end
print pair_vsd_to_fast_mv

* FAST TO SLOW
meas tran left_to_slow min vsd_left from=$&to_slow to=$&stop_time
meas tran right_to_slow min vsd_right from=$&to_slow to=$&stop_time
let pair_vsd_to_slow_mv = 1000*left_to_slow
if right_to_slow < left_to_slow
  let pair_vsd_to_slow_mv = 1000*right_to_slow
end
print pair_vsd_to_slow_mv

let pair_vsd_least_mv = pair_vsd_to_fast_mv
if pair_vsd_to_slow_mv < pair_vsd_to_fast_mv
  let pair_vsd_least_mv = pair_vsd_to_slow_mv
end
print pair_vsd_least_mv
.endc

.end
