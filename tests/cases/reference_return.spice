* STAND-IN BUFFER WITH A KNOWN BUMP WHEN THE REFERENCE RETURNS
* OUT follows INP plus bump volts times the rise of IREF, normalised to the 10 uA reference, decaying with
* tau. A falling IREF moves nothing.
.param bump=0.05
.param tau=40n

.subckt frelto vdd vss inp inn out iref mode chop
rref iref vss 10k
rmode mode vss 10k
esensed sensed vss iref vss 10
gfollow vss lag cur = (v(sensed) - v(lag))/1k
clag lag vss {tau/1k}
rhold lag vss 1g
bout out vss v = v(inp) + {bump}*max(v(sensed) - v(lag), 0)
.ends frelto
