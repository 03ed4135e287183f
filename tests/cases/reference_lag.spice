* STAND-IN BUFFER WHOSE SUPPLY CURRENT FOLLOWS IREF
* The supply draws supply_gain times the reference current through a first-order lag of tau, plus
* off_current, which stays when the reference is gone. OUT follows INP.
.param supply_gain=20
.param tau=2u
.param off_current=0.3u

.subckt frelto vdd vss inp inn out iref mode chop
rref iref vss 10k
rmode mode vss 10k
gfollow vss lag cur = (v(iref) - v(lag))/1k
clag lag vss {tau/1k}
rhold lag vss 1g
gsupply vdd vss cur = {supply_gain}*v(lag)/10k + {off_current}
eout out vss inp vss 1
.ends frelto
