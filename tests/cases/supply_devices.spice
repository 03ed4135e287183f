* STAND-IN BUFFER OF KNOWN SUPPLY DEVICES
* xref takes the whole reference current. xmir mirrors it four times into xload, so xmir and xload carry the
* same current and VDD delivers only that. INP, INN, OUT and MODE are left to small loads.

.subckt frelto vdd vss inp inn out iref mode chop
xref   iref  iref vss  vss sg13_hv_nmos w=2u l=2u ng=1
xmir   node1 iref vss  vss sg13_hv_nmos w=8u l=2u ng=1
xload  node1 node1 vdd vdd sg13_hv_pmos w=20u l=1u ng=1
rinp   inp   vss 1meg
rmode  mode  vss 1meg
rout   out   inp 1
.ends frelto
