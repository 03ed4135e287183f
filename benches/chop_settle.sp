Frelto settling after chopper edges and the mean output of neighbouring phases
.param vdd=3.3
.param fast=1
.param source_ohm=50

* TIMING
* The run starts from the operating point with CHOP low, so the first, straight period needs only a quarter of
* a half period. CHOP rises where it ends and falls one half period later, which gives one edge of each
* direction in the shortest run. The run goes on 1 ns past the last sample, because its last point can fall a
* rounding error short of the end time.
.param half_period={fast ? 1u : 4u}
.param lead_time={half_period/4}
.param stop_time={lead_time + 2*half_period + 1n}
.csparam half_period={half_period}
.csparam lead_time={lead_time}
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
vchop chop_drive 0 pwl(0 0 {lead_time} 0 {lead_time + 1n} {vdd} {lead_time + half_period} {vdd}
+ {lead_time + half_period + 1n} 0)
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
set wr_singlescale
set wr_vecnames
wrdata chop_settle.dat edge_signal v(chop)
let chop_band = 20u
let chop_threshold = supply_level/2
let phase_errors = 0
let settled_edges = 0

* CHOP LEVELS AND SAMPLES
* Periods 1 and 3 are straight (CHOP low), 2 crossed. OUT less the source is sampled where each one ends, into
* period_vos_uv, which is set first to a value that fails the check, so a failed sample stops the pairs.
foreach period 1 2 3
  let period_start = 0
  let period_end = lead_time
  if $period > 1
    let period_start = lead_time + ($period - 2)*half_period + 2n
    let period_end = lead_time + ($period - 1)*half_period
  end
  meas tran chop_most_$period max v(chop) from=$&period_start to=$&period_end
  meas tran chop_least_$period min v(chop) from=$&period_start to=$&period_end
  if $period = 1 or $period = 3
    if chop_most_$period > chop_threshold
      echo "Error: CHOP is not low through period $period"
      let phase_errors = phase_errors + 1
    end
  else
    if chop_least_$period < chop_threshold
      echo "Error: CHOP is not high through period $period"
      let phase_errors = phase_errors + 1
    end
  end
  let period_vos_uv = 1e9
  meas tran offset_sample_$period find offset_signal at=$&period_end
  let period_vos_uv = 1e6*offset_sample_$period
  if abs(period_vos_uv) > 10000
    echo "Error: period $period: OUT does not follow the input"
    let phase_errors = phase_errors + 1
  end
  let vos_{$period}_uv = period_vos_uv
  print vos_{$period}_uv
end

* EDGES
set label = rise1
set result = t_rise1_ns
let edge_mid = lead_time + 0.5n
let window_end = lead_time + half_period
let guard_from = window_end - half_period/10
.include chop_edge.inc

set label = fall2
set result = t_fall2_ns
let edge_mid = lead_time + half_period + 0.5n
let window_end = lead_time + 2*half_period
let guard_from = window_end - half_period/10
.include chop_edge.inc

* WORST EDGE
* An edge that failed prints no figure of its own, so the worst is printed only when every edge gave one.
if settled_edges = 2
  let t_chop_ns = t_rise1_ns
  if t_fall2_ns > t_chop_ns
    let t_chop_ns = t_fall2_ns
  end
  print t_chop_ns
end

* SUPPLY CURRENT WHILE TOGGLING
* The two edges of the last two half periods, one each, against the second half of the first period, which has
* none.
let supply_ua = -1e6*i(vsupply)
let still_from = lead_time/2
let toggling_from = lead_time
let toggling_to = lead_time + 2*half_period
* A failed meas leaves the -1 A set here.
let idd_still_ua = -1e6
let idd_toggling_ua = -1e6
meas tran idd_still_ua avg supply_ua from=$&still_from to=$&lead_time
meas tran idd_toggling_ua avg supply_ua from=$&toggling_from to=$&toggling_to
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
  let pair_error_uv = pair1_error_uv
  if pair2_error_uv > pair_error_uv
    let pair_error_uv = pair2_error_uv
  end
  print pair1_error_uv
  print pair2_error_uv
  print pair_error_uv
end
.endc

.end
