Second-order step of known overshoot, rising or falling
.param zeta=0.3
.param natural_frequency=20e6
.param step=0.1
.param step_start=200n
.param stop_time={step_start + 1.5u}
.csparam step_start={step_start}
.csparam stop_time={stop_time}

* SIGNAL
* 1 - exp(-zeta w t) (cos wd t + zeta/sqrt(1 - zeta^2) sin wd t), whose peak overshoot is
* exp(-pi zeta/sqrt(1 - zeta^2)).
bsignal signal 0 v = 1.2 + {step}*(time < {step_start} ? 0 :
+ 1 - exp(-{zeta}*6.283185307*{natural_frequency}*(time - {step_start}))
+ *(cos(6.283185307*{natural_frequency}*sqrt(1 - {zeta}*{zeta})*(time - {step_start}))
+ + {zeta}/sqrt(1 - {zeta}*{zeta})*sin(6.283185307*{natural_frequency}*sqrt(1 - {zeta}*{zeta})*(time - {step_start}))))

.tran 0.05n {stop_time} 0 0.05n

.control
run
let step_signal = v(signal)
set result = helper_overshoot_pct
let step_from = step_start
let step_end = stop_time
.include benches/overshoot.inc
.endc

.end
