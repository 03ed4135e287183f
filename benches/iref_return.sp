Frelto recovery when its reference returns
.param vdd=3.3
.param chop=0
.param fast=0
.param powerup=0

* TIMING
* With powerup=0 the buffer runs, IREF goes away for 10 us and comes back. With powerup=1 the supply ramps up
* over 10 us with no reference, and IREF arrives 20 us after the ramp.
.param edge_time=10n
.param ramp_time=10u
.param off_time=1u
.param return_time={powerup ? ramp_time + 20u : off_time + 10u}
.param start_current={powerup ? 0 : 10u}
.param start_supply={powerup ? 0 : vdd}
.param stop_time={return_time + 1.5u}
.csparam return_time={return_time}
.csparam edge_time={edge_time}
.csparam stop_time={stop_time}
.param input_level=0.45
.csparam input_level={input_level}

* SUPPLY, REFERENCE AND MODE
vsupply vdd 0 pwl(0 {start_supply} {ramp_time} {vdd})
vref_supply ref_supply 0 {vdd}
iref ref_supply iref pwl(0 {start_current} {off_time} {start_current} {off_time + edge_time} 0
+ {return_time} 0 {return_time + edge_time} 10u)
vmode mode_drive 0 pwl(0 {start_supply*fast} {ramp_time} {vdd*fast})
rmode mode_drive mode 1k
vchop chop_drive 0 {chop*vdd}
rchop chop_drive chop 1k

* INPUT
vinp input_drive 0 dc {input_level}
rsource input_drive inp 50

* BUFFER AND LOAD
xdut vdd 0 inp out out iref mode chop frelto
cload out 0 2p

.tran 1n {stop_time} 0 2n

.control
run
let settle_signal = v(out)
let settle_band = 0.4m
let least_excursion = 0

* RECOVERY AFTER THE REFERENCE RETURNS
set result = t_iref_return_ns
set label = iref_return
let edge_mid = return_time + edge_time/2
* The run's last point can fall a rounding error short of stop_time.
let window_end = stop_time - 1n
let average_from = stop_time - 200n
.include settling.inc
if abs(final_iref_return - input_level) > 10m
  echo "Error: iref_return: the output does not follow the input"
end
.endc

.end
