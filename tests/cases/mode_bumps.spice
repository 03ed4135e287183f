* STAND-IN BUFFER WITH KNOWN MODE-CHANGE BUMPS
* OUT follows INP plus an exponential bump after each MODE edge: bump_fast times the MODE step with
* tau_fast after a rising edge, bump_slow with tau_slow after a falling one, and bump_pulse with tau_pulse
* after a falling edge past pulse_start (the bench's own parameter).
* Each lag follows the far edge within picoseconds, so every bump starts from a settled level however short
* the period before it.
.param bump_fast=0.02
.param tau_fast=8n
.param bump_slow=0.01
.param tau_slow=30n
.param bump_pulse={bump_slow}
.param tau_pulse={tau_slow}

.subckt frelto vdd vss inp inn out iref mode chop
rref iref vss 10k
emode sensed vss mode vss 1

* LAGS
gfollow_fast vss lag_fast cur = max(v(sensed) - v(lag_fast), 0)/1k + min(v(sensed) - v(lag_fast), 0)
clag_fast lag_fast vss {tau_fast/1k}
rhold_fast lag_fast vss 1g
gfollow_slow vss lag_slow cur = min(v(sensed) - v(lag_slow), 0)/1k + max(v(sensed) - v(lag_slow), 0)
clag_slow lag_slow vss {tau_slow/1k}
rhold_slow lag_slow vss 1g
gfollow_pulse vss lag_pulse cur = min(v(sensed) - v(lag_pulse), 0)/1k + max(v(sensed) - v(lag_pulse), 0)
clag_pulse lag_pulse vss {tau_pulse/1k}
rhold_pulse lag_pulse vss 1g

* OUTPUT
bout out vss v = v(inp) + {bump_fast}*max(v(sensed) - v(lag_fast), 0)
+ + (time < {pulse_start}) * {bump_slow}*max(v(lag_slow) - v(sensed), 0)
+ + (time >= {pulse_start}) * {bump_pulse}*max(v(lag_pulse) - v(sensed), 0)
.ends frelto
