Frelto settling after chopper edges and the mean output of neighbouring phases
.param vdd=3.3
.param fast=1
.param source_ohm=50

* TIMING
* CHOP rises at the end of the first half period, falls at the end of the second and rises again at the end of
* the third. The run goes on 1 ns past the last sample, because its last point can fall a rounding error short
* of the end time.
.param half_period={fast ? 1u : 4u}
.param stop_time={4*half_period + 1n}
.csparam half_period={half_period}
.csparam supply_level={vdd}
.param input_level=0.45
.csparam input_level={input_level}

* SUPPLY, REFERENCE AND MODE
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u
vmode mode_drive 0 {fast*vdd}
rmode mode_drive mode 1k

* CHOP EDGES
vchop chop_drive 0 pwl(0 0 {half_period} 0 {half_period + 1n} {vdd} {2*half_period} {vdd} {2*half_period + 1n} 0
+ {3*half_period} 0 {3*half_period + 1n} {vdd})
rchop chop_drive chop 1k

* INPUT
vinp input_drive 0 dc {input_level}
rsource input_drive inp {source_ohm}

* BUFFER AND LOAD
xdut vdd 0 inp out out iref mode chop frelto
cload out 0 2p

* OUT rings after every edge (a period of about 7.5 ns fast and 90 ns slow), so the last exit from the band
* often falls on a lobe. With a step limit of half_period/4000 the lobes near the band read at most 6% (fast) and
* 4% (slow) larger than in runs at 0.05 ns and 0.4 ns, where half_period/1000 read them up to twice as large.
* The edges moved by at most 0.15 ns, except the falling edge in fast mode, whose lobe at 30 ns peaks at 19.2 uV
* and reads 20.4 uV, so that edge reads 30.4 ns against 26.5 ns (schematic, tt, commit 52b4c74).
.tran 1n {stop_time} 0 {half_period/4000}

.control
run
* meas keeps seven significant digits, so OUT is measured less its nominal level, which keeps the microvolts.
* The error is taken against the source, so that charge the input chopper leaves on a source of high
* impedance counts.
let offset_signal = v(out) - v(input_drive)
let edge_signal = v(out) - input_level
let chop_band = 20u
let chop_threshold = supply_level/2
let phase_errors = 0
let settled_edges = 0

* CHOP LEVELS AND SAMPLES
* Half periods 1 and 3 are straight (CHOP low), 2 and 4 crossed. OUT less INP is sampled where each one ends,
* into period_vos_uv, which is set first to a value that fails the check, so a failed sample stops the pairs.
foreach period 1 2 3 4
  let period_start = ($period - 1)*half_period + 2n
  let period_end = $period*half_period
  meas tran chop_most_$period max v(chop) from=$&period_start to=$&period_end
  meas tran chop_least_$period min v(chop) from=$&period_start to=$&period_end
  if $period = 1 or $period = 3
    if chop_most_$period > chop_threshold
      echo "Error: CHOP is not low through half period $period"
      let phase_errors = phase_errors + 1
    end
  else
    if chop_least_$period < chop_threshold
      echo "Error: CHOP is not high through half period $period"
      let phase_errors = phase_errors + 1
    end
  end
  let period_vos_uv = 1e9
  meas tran offset_sample_$period find offset_signal at=$&period_end
  let period_vos_uv = 1e6*offset_sample_$period
  if abs(period_vos_uv) > 10000
    echo "Error: half period $period: OUT does not follow the input"
    let phase_errors = phase_errors + 1
  end
  let vos_{$period}_uv = period_vos_uv
  print vos_{$period}_uv
end

* EDGES
set label = rise1
set result = t_rise1_ns
let edge_mid = half_period + 0.5n
let window_end = 2*half_period
let guard_from = window_end - half_period/10
.include chop_edge.inc

set label = fall2
set result = t_fall2_ns
let edge_mid = 2*half_period + 0.5n
let window_end = 3*half_period
let guard_from = window_end - half_period/10
.include chop_edge.inc

set label = rise3
set result = t_rise3_ns
let edge_mid = 3*half_period + 0.5n
let window_end = 4*half_period
let guard_from = window_end - half_period/10
.include chop_edge.inc

* WORST EDGE
* An edge that failed prints no figure of its own, so the worst is printed only when every edge gave one.
if settled_edges = 3
  let t_chop_ns = t_rise1_ns
  if t_fall2_ns > t_chop_ns
    let t_chop_ns = t_fall2_ns
  end
  if t_rise3_ns > t_chop_ns
    let t_chop_ns = t_rise3_ns
  end
  print t_chop_ns
end

* SUPPLY CURRENT WHILE TOGGLING
* The three edges of the last three half periods against the second half of the first, which has none.
let supply_ua = -1e6*i(vsupply)
let still_from = half_period/2
let toggling_to = 4*half_period
* A failed meas leaves the -1 A set here.
let idd_still_ua = -1e6
let idd_toggling_ua = -1e6
meas tran idd_still_ua avg supply_ua from=$&still_from to=$&half_period
meas tran idd_toggling_ua avg supply_ua from=$&half_period to=$&toggling_to
if idd_still_ua > -1e5 and idd_toggling_ua > -1e5
  let added_idd_ua = idd_toggling_ua - idd_still_ua
  print added_idd_ua
else
  echo "Error: no supply current was measured"
end

* NEIGHBOURING PAIRS
if phase_errors = 0
  let pair1_error_uv = abs(vos_1_uv + vos_2_uv)/2
  let pair2_error_uv = abs(vos_2_uv + vos_3_uv)/2
  let pair3_error_uv = abs(vos_3_uv + vos_4_uv)/2
  let pair_error_uv = pair1_error_uv
  if pair2_error_uv > pair_error_uv
    let pair_error_uv = pair2_error_uv
  end
  if pair3_error_uv > pair_error_uv
    let pair_error_uv = pair3_error_uv
  end
  print pair1_error_uv
  print pair2_error_uv
  print pair3_error_uv
  print pair_error_uv
end
.endc

.end
