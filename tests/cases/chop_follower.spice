* STAND-IN FOLLOWER WITH A KNOWN CHOPPED OFFSET
* The input offset is residual plus offset times the phase, +1 straight and -1 crossed. The phase follows CHOP,
* clipped from 10% to 90% of VDD, through a first-order lag of tau.
.param offset=2m
.param residual=0.3m
.param tau=1n

.subckt frelto vdd vss inp inn out iref mode chop
bphase phase vss v = min(max((v(chop, vss)/v(vdd, vss) - 0.1)/0.8, 0), 1)
rlag phase lag 1k
clag lag vss {tau/1k}
bshift shifted inp v = {residual} + {offset}*(1 - 2*v(lag))
eamp out vss shifted inn 1meg

* OTHER PINS
rsupply vdd vss 100k
rref iref vss 10k
rmode mode vss 1meg
.ends frelto
