Common-source stage for the model's noise test
.param current=200u
.param load_ohm=5k
.param band_low=30meg
.csparam band_low={band_low}
.temp 27
.lib cornerMOShv.lib mos_tt

.subckt cs_stage out gate vss
xamp out gate vss vss sg13_hv_nmos w=40u l=1u ng=4
cload out vss 0.2p
.ends cs_stage

* BIAS
* The load and the gate bias are noiseless, so .noise sees the channel of xamp and nothing else. The gate
* follows the drain at DC, and the load resistor hangs on a large capacitor, so the bias current flows in xamp
* whatever the resistor.
vsupply vdd 0 3.3
iload vdd out {current}
rload out load_ac {load_ohm} noisy=0
cload_ac load_ac 0 1u
rbias out gate 1g noisy=0
cgate gate gate_ac 1u
vgate_ac gate_ac 0 dc 0 ac 1

xdut out gate 0 cs_stage

.control
op
* PROBES
* Flicker noise is left out by starting the band far above its corner, where the single pole of the stage
* still holds most of the noise.
noise v(out) vgate_ac dec 40 $&band_low 1e12
let noise_uv = onoise_total*1e6
print noise_uv
.endc

.end
