Rising and falling 0.4 V steps of known settling time
.param tau_rise=4n
.param tau_fall=9n
.param step=0.4
.param ripple=0
.param ring_frequency=0
.param half_period=200n
.param rise_mid=10.5n
.param fall_mid={rise_mid + half_period}
.param stop_time={fall_mid + half_period}
.param run_time={stop_time}
.csparam half_period={half_period}
.csparam rise_mid={rise_mid}
.csparam fall_mid={fall_mid}
.csparam stop_time={stop_time}

* SIGNAL
* Each edge starts at its midpoint, so the 0.1% time is tau ln(1000) exactly.
* ring_frequency turns the rise into a damped cosine that crosses the band many times.
bsignal signal 0 v = 0.25 + {ripple}*sin(2*pi*time/7n) + {step}*(time < {rise_mid} ? 0 :
+ time < {fall_mid} ? 1 - exp(-(time - {rise_mid})/{tau_rise})*cos(2*pi*{ring_frequency}*(time - {rise_mid})) :
+ (1 - exp(-({fall_mid} - {rise_mid})/{tau_rise}))*exp(-(time - {fall_mid})/{tau_fall}))

.tran 0.01n {run_time} 0 0.01n

.control
run
let settle_signal = v(signal)
let settle_band = 0.4m
let least_excursion = 0.2
set result = t_settle_ns

set label = rising
let edge_mid = rise_mid
let window_end = fall_mid
let average_from = fall_mid - half_period/5
.include benches/settling.inc

set label = falling
let edge_mid = fall_mid
let window_end = stop_time
let average_from = stop_time - half_period/5
.include benches/settling.inc
.endc

.end
