* STAND-IN BUFFER OF KNOWN SUPPLY CURRENT
* IREF and MODE are loaded to VSS, so their currents would show up in i(vsupply) only if the bench
* fed them from the supply. The start-up current ends long before the averaging window.
.param supply_resistance=33k
.param startup_current=200u

.subckt frelto vdd vss inp inn out iref mode chop
rsupply vdd vss {supply_resistance}
istartup vdd vss pwl(0 {startup_current} 400n {startup_current} 410n 0)
rref iref vss 10k
rmode mode vss 10k
eout out vss inp vss 1
.ends frelto
