* STAND-IN BUFFER OF KNOWN LOOP GAIN
* Gain and second pole switch with the input common mode at 0.45 V. v(inp) carries no AC signal
* in the loop bench, so the switch adds no signal path of its own.
.param gain_250=1000
.param gain_650=1000
.param second_pole_250=20meg
.param second_pole_650=20meg
.param first_pole=10k
.param input_resistance=10k
.param output_resistance=2k
.param two_pi=6.283185307179586

.subckt frelto vdd vss inp inn out iref mode chop
bamp first vss v = (v(inp) - v(inn))*(v(inp) < 0.45 ? {gain_250} : {gain_650})
rfirst first first_pole 1k
cfirst first_pole vss {1/(two_pi*1k*first_pole)}
ebuffer second_drive vss first_pole vss 1
bsecond second_drive second i = v(second_drive, second)*two_pi*1p*(v(inp) < 0.45 ? {second_pole_250} : {second_pole_650})
csecond second vss 1p
eout out_drive vss second vss 1
rout out_drive out {output_resistance}
rin inn vss {input_resistance}   ; loads OUT through the injection source

* OTHER PINS
rsupply vdd vss 100k
rref iref vss 10k
rmode mode vss 1meg
.ends frelto
