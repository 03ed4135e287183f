* STAND-IN BUFFER WITH KNOWN FOLDING-NODE BUMPS
* The tail sits at 1.2 V. After a rising MODE edge fold_left rises by dip_fast times the MODE step decaying
* with 20 ns, and after a falling edge fold_right rises by dip_slow times the step, so the pair's least
* source-drain voltage is known for each change. OUT follows INP.
.param dip_fast=0.1
.param dip_slow=0.2

.subckt pair_nodes sensed vss
vtail tail vss 1.2
gfollow_fast vss lag_fast cur = (v(sensed) - v(lag_fast))/1k
clag_fast lag_fast vss 20p
rhold_fast lag_fast vss 1g
gfollow_slow vss lag_slow cur = (v(sensed) - v(lag_slow))/1k
clag_slow lag_slow vss 20p
rhold_slow lag_slow vss 1g
bleft fold_left vss v = 0.2 + {dip_fast}*max(v(sensed) - v(lag_fast), 0)
bright fold_right vss v = 0.2 + {dip_slow}*max(v(lag_slow) - v(sensed), 0)
.ends pair_nodes

.subckt frelto vdd vss inp inn out iref mode chop
rref iref vss 10k
emode sensed vss mode vss 1
xfc sensed vss pair_nodes
eout out vss inp vss 1
.ends frelto
