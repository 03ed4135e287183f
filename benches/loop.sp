Frelto loop gain by Middlebrook injection at INN
.param vdd=3.3
.param chop=0
.param fast=1

* SUPPLY, REFERENCE AND MODE
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u
vmode mode_drive 0 {fast*vdd}
rmode mode_drive mode 1k
vchop chop_drive 0 {chop*vdd}
rchop chop_drive chop 1k

* INPUT
vinp input_drive 0 dc 0.45 ac 0
rsource input_drive inp 50

* BUFFER, LOAD AND INJECTION
xdut vdd 0 inp inn out iref mode chop frelto
cload out 0 2p
vinject inn out dc 0 ac 0
iinject 0 inn dc 0 ac 0

.control
foreach common_mode_mv 250 650
  let common_mode = $common_mode_mv/1000
  alter vinp dc = $&common_mode

* VOLTAGE INJECTION
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 40 1k 10g
  let voltage_ratio = -v(out)/v(inn)
  set voltage_plot = $curplot

* CURRENT INJECTION
* The current into OUT is i(vinject) and the rest enters INN. Ti is their ratio, kept as a fraction
* so that an INN drawing no current does not divide by zero.
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 1k 10g
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let into_out = i(vinject)
  let into_inn = 1 - i(vinject)
  let loop_gain = (voltage_ratio*into_out - into_inn)/(voltage_ratio*into_inn + into_out + 2*into_inn)

* CROSSOVER
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  meas ac crossover_$common_mode_mv when loop_db=0 fall=1
  meas ac crossover_phase_$common_mode_mv find loop_phase at=crossover_$common_mode_mv
  let pm_deg = 180 + crossover_phase_$common_mode_mv
  let ugf_mhz = crossover_$common_mode_mv/1e6
  print pm_deg ugf_mhz

* CURVE
  set wr_singlescale
  set wr_vecnames
  wrdata loop_{$common_mode_mv}mv.dat loop_db loop_phase
end
.endc

.end
