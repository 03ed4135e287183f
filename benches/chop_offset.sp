Frelto input offset at 0.45 V in the straight and the cross chopper phase
.param vdd=3.3
.param fast=1
.param source_ohm=50

* TIMING
* Each phase lasts as long as the run of the offset bench, and the CHOP edge starts the second one.
.param part_time={fast ? 300n : 1u}
.param stop_time={2*part_time}
.csparam part_time={part_time}
.csparam stop_time={stop_time}
.csparam supply_level={vdd}

* SUPPLY, REFERENCE AND MODE
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u
vmode mode_drive 0 {fast*vdd}
rmode mode_drive mode 1k

* CHOP EDGE
vchop chop_drive 0 pwl(0 0 {part_time} 0 {part_time + 1n} {vdd})
rchop chop_drive chop 1k

* INPUT
vinp input_drive 0 dc 0.45
rsource input_drive inp {source_ohm}

* BUFFER AND LOAD
xdut vdd 0 inp out out iref mode chop frelto
cload out 0 2p

* IDLE OUTPUT IN EACH PHASE
* As in the offset bench, every offset is read at the end of a transient rather than from .op.
.tran 1n {stop_time}

.control
run
* The error is taken against the source, so that charge the input chopper leaves on a source of high
* impedance counts.
let offset_signal = v(out) - v(input_drive)
let settle_band = 20u
let phase_errors = 0

* CHOP LEVELS
let chop_threshold = supply_level/2
let cross_from = part_time + 2n
meas tran chop_low_most max v(chop) from=0 to=$&part_time
meas tran chop_high_least min v(chop) from=$&cross_from to=$&stop_time
if chop_low_most > chop_threshold
  echo "Error: CHOP is not low through the straight phase"
  let phase_errors = phase_errors + 1
end
if chop_high_least < chop_threshold
  echo "Error: CHOP is not high through the cross phase"
  let phase_errors = phase_errors + 1
end

* OFFSETS
* OUT must sit within settle_band of its average over each window, so that an output still moving reads as
* a failed run rather than as an offset.
let low_from = 0.9*part_time
let high_from = stop_time - 0.1*part_time
* A failed meas leaves the 1 V set here, which fails the checks below.
let vos_low_volts = 1
let vos_high_volts = 1
let spread_low_most = 1
let spread_high_most = 1
meas tran vos_low_volts avg offset_signal from=$&low_from to=$&part_time
meas tran vos_high_volts avg offset_signal from=$&high_from to=$&stop_time
let spread_low = abs(offset_signal - vos_low_volts)
let spread_high = abs(offset_signal - vos_high_volts)
meas tran spread_low_most max spread_low from=$&low_from to=$&part_time
meas tran spread_high_most max spread_high from=$&high_from to=$&stop_time
if spread_low_most >= settle_band
  echo "Error: OUT is still moving at the end of the straight phase"
  let phase_errors = phase_errors + 1
end
if spread_high_most >= settle_band
  echo "Error: OUT is still moving at the end of the cross phase"
  let phase_errors = phase_errors + 1
end
if abs(vos_low_volts) > 10m or abs(vos_high_volts) > 10m
  echo "Error: OUT does not follow the input"
  let phase_errors = phase_errors + 1
end

if phase_errors = 0
  let vos_low_uv = 1e6*vos_low_volts
  let vos_high_uv = 1e6*vos_high_volts
  let residual_uv = (vos_low_uv + vos_high_uv)/2
  print vos_low_uv
  print vos_high_uv
  print residual_uv
end
.endc

.end
