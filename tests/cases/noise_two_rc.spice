* STAND-IN BUFFER OF KNOWN NOISE
* Two noiseless unity buffers, each followed by an RC. The second RC is closed by the 2 pF load
* of the bench.
.param first_resistance=20k
.param first_capacitance=2p
.param second_resistance=5k
.param input_gain=1

.subckt frelto vdd vss inp inn out iref mode chop
efirst first_drive vss inp vss {input_gain}
rfirst first_drive first {first_resistance}
cfirst first vss {first_capacitance}
esecond second_drive vss first vss 1
rsecond second_drive out {second_resistance}

* OTHER PINS
rsupply vdd vss 100k
rref iref vss 10k
rmode mode vss 1meg
.ends frelto
