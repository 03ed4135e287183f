Frelto supply current after the reference is removed
.param vdd=3.3
.param chop=0
.param fast=1

* TIMING
.param off_time=1u
.param edge_time=10n
.param read_delay=10u
.param read_window=500n
.param stop_time={off_time + read_delay}
.csparam off_time={off_time}
.csparam read_from={stop_time - read_window}
.csparam stop_time={stop_time}

* SUPPLY, REFERENCE AND MODE
* The buffer settles with its 10 uA reference, then IREF falls to zero while the mode stays as given.
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref pwl(0 10u {off_time} 10u {off_time + edge_time} 0)
vmode mode_drive 0 {fast*vdd}
rmode mode_drive mode 1k
vchop chop_drive 0 {chop*vdd}
rchop chop_drive chop 1k

* INPUT
vinp input_drive 0 dc 0.45
rsource input_drive inp 50

* BUFFER AND LOAD
xdut vdd 0 inp out out iref mode chop frelto
cload out 0 2p

.tran 1n {stop_time}

.control
run

* RUNNING BEFORE THE STEP
* A buffer that draws nothing while biased would read as perfectly off, so the run stops instead. Slow mode
* draws over 120 uA at every corner.
meas tran biased_supply_amps avg i(vsupply) from=0 to=$&off_time
let biased_supply_ua = -biased_supply_amps*1e6
if biased_supply_ua < 50
  echo "Error: the buffer draws $&biased_supply_ua uA while biased, so it is not running"
end

* SUPPLY CURRENT WITHOUT THE REFERENCE
meas tran off_supply_amps avg i(vsupply) from=$&read_from to=$&stop_time
let idd_off_ua = -off_supply_amps*1e6
print idd_off_ua
.endc

.end
