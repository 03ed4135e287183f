* STAND-IN BUFFER OF KNOWN SUPPLY COUPLING
* OUT follows INP and adds the tap of a divider from VDD. A capacitor across the upper resistor
* brings the coupling up to unity above its zero. Each mode has a divider of its own.
.param fast_upper=99k
.param fast_lower=1k
.param fast_capacitance=5p
.param slow_upper=9k
.param slow_lower=1k
.param slow_capacitance=20p
.param input_gain=1

.subckt frelto vdd vss inp inn out iref mode chop
* DIVIDERS
rfast_upper vdd fast_tap {fast_upper}
cfast_upper vdd fast_tap {fast_capacitance}
rfast_lower fast_tap vss {fast_lower}
rslow_upper vdd slow_tap {slow_upper}
cslow_upper vdd slow_tap {slow_capacitance}
rslow_lower slow_tap vss {slow_lower}

* OUTPUT
bcoupling coupling vss v = v(mode) > 1.5 ? v(fast_tap) : v(slow_tap)
eout out coupling inp vss {input_gain}

* OTHER PINS
rref iref vss 10k
rmode mode vss 1meg
.ends frelto
