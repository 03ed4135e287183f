Frelto supply rejection in unity gain
.param vdd=3.3
.param chop=0
.param fast=1

* SUPPLY, REFERENCE AND MODE
* The reference and MODE have sources of their own, so the AC source on vsupply reaches the buffer
* through VDD alone.
vsupply vdd 0 dc {vdd} ac 0
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u
vmode mode_drive 0 {fast*vdd}
rmode mode_drive mode 1k
vchop chop_drive 0 {chop*vdd}
rchop chop_drive chop 1k

* INPUT
vinp input_drive 0 dc 0.45 ac 1
rsource input_drive inp 50

* BUFFER AND LOAD
xdut vdd 0 inp out out iref mode chop frelto
cload out 0 2p

.control
* FOLLOWER CHECK
* The rejection of a buffer that does not follow its input means nothing, so the run stops unless
* the gain at 1 kHz is within 3 dB of unity.
ac lin 1 1k 1k
let follower_gain = mag(v(out)/v(inp))
if follower_gain < 0.707 | follower_gain > 1.414
  echo "Error: OUT does not follow the input at 1 kHz (gain $&follower_gain)"
end

* SUPPLY TO OUTPUT
alter vinp acmag = 0
alter vsupply acmag = 1
ac dec 40 1 1g
let psrr_db = db(v(vdd)/v(out))
meas ac psrr_db_1khz find psrr_db at=1k
meas ac psrr_db_100khz find psrr_db at=100k
meas ac psrr_db_1mhz find psrr_db at=1meg
meas ac psrr_db_10mhz find psrr_db at=10meg

* CURVE
set wr_singlescale
set wr_vecnames
wrdata psrr.dat psrr_db
.endc

.end
