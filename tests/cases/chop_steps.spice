* STAND-IN BUFFER WITH KNOWN CHOPPER STEPS
* OUT follows INP plus the residual of its period (residual_1 to residual_3, stepping where the bench's CHOP
* edges come) plus offset times the phase, +1 straight and -1 crossed. The phase follows CHOP through a
* first-order lag, tau_rise after a rising edge and tau_fall after a falling one, and ripple adds a lasting sine.
* The phase is clipped from 10% to 90% of VDD, so it ramps over the middle 0.8 ns of each 1 ns edge.
.param offset=1m
.param tau_rise=20n
.param tau_fall=20n
.param residual_1=0
.param residual_2=0
.param residual_3=0
.param ripple=0
.param idle_current=0
.param edge_capacitance=0

.subckt frelto vdd vss inp inn out iref mode chop
rref iref vss 10k
rmode mode vss 1meg

* SUPPLY
* A fixed current, and the charge edge_capacitance x VDD taken as the phase follows each CHOP edge.
bsupply vdd vss i = {idle_current} + {edge_capacitance}*v(vdd, vss)*ddt(v(lag))*(v(phase) >= 0.5 ? 1 : -1)

* PHASE AND LAG
bphase phase vss v = min(max((v(chop, vss)/v(vdd, vss) - 0.1)/0.8, 0), 1)
blag vss lag i = 1n*(v(phase) - v(lag))/(v(phase) >= v(lag) ? {tau_rise} : {tau_fall})
clag lag vss 1n

* RESIDUAL OF EACH HALF PERIOD
vresidual residual vss pwl(0 {residual_1} {lead_time} {residual_1} {lead_time + 1n} {residual_2}
+ {lead_time + half_period} {residual_2} {lead_time + half_period + 1n} {residual_3})

* OUTPUT
bout out vss v = v(inp) + v(residual) + {offset}*(1 - 2*v(lag)) + {ripple}*sin(2*pi*time/7n)
.ends frelto
