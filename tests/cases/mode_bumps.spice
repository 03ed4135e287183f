* STAND-IN BUFFER WITH KNOWN MODE-CHANGE BUMPS
* OUT follows INP plus an exponential bump after each MODE edge: bump_fast times the MODE step with
* tau_fast after a rising edge, bump_slow with tau_slow after a falling one.
.param bump_fast=0.02
.param tau_fast=8n
.param bump_slow=0.01
.param tau_slow=30n

.subckt frelto vdd vss inp inn out iref mode
rref iref vss 10k
emode sensed vss mode vss 1
gfollow_fast vss lag_fast cur = (v(sensed) - v(lag_fast))/1k
clag_fast lag_fast vss {tau_fast/1k}
rhold_fast lag_fast vss 1g
gfollow_slow vss lag_slow cur = (v(sensed) - v(lag_slow))/1k
clag_slow lag_slow vss {tau_slow/1k}
rhold_slow lag_slow vss 1g
bout out vss v = v(inp) + {bump_fast}*max(v(sensed) - v(lag_fast), 0) + {bump_slow}*max(v(lag_slow) - v(sensed), 0)
.ends frelto
