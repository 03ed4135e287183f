* STAND-IN FOLLOWER WITH A KNOWN OFFSET
.param offset=3m

.subckt frelto vdd vss inp inn out iref mode chop
voffset shifted inp {offset}
eamp out vss shifted inn 1meg

* OTHER PINS
rsupply vdd vss 100k
rref iref vss 10k
rmode mode vss 1meg
.ends frelto
