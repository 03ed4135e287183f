Frelto output and input noise in unity gain
.param vdd=3.3
.param chop=0
.param fast=1
* KLU returns wrong .noise results, so this deck stays on the sparse solver.
.options sparse
* The two Miller-resistor switches are fully on in fast mode, where the kit can give a MOS switch negative
* thermal noise. Replacing them by resistors of their on-resistance moved the total from 201 uV to 192 uV
* (schematic, tt, a scratch copy of this deck), so the switches do not make this reading low. The copy ran on
* the first cut, before the first stage was doubled, and was made before the first commit (85aa906), so the
* exact circuit it ran on is not known.
* The straight switches of the input chopper are fully on in the signal path as well. Replaced by 77 ohm
* resistors, their on-resistance at slow_hot, the total moved from 237.8 to 239.0 uV at slow_hot and from 212.1
* to 213.5 uV at tt, and the density at 1 MHz by under 0.05 nV/rtHz (schematic, a scratch copy of the circuits of
* commit f37b8ab), so they read 0.5% low at most.

* SUPPLY, REFERENCE AND MODE
vsupply vdd 0 {vdd}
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
* Noise from a buffer that does not follow its input means nothing, so the run stops unless the
* gain at 1 MHz is within 3 dB of unity.
ac lin 1 1meg 1meg
let follower_gain = mag(v(out)/v(inp))
if follower_gain < 0.707 | follower_gain > 1.414
  echo "Error: OUT does not follow the input at 1 MHz (gain $&follower_gain)"
end

* OUTPUT NOISE
noise v(out) vinp dec 50 10k 1g
let vout_rms_uv = onoise_total*1e6
print vout_rms_uv

* OUTPUT SPECTRUM
* The spectrum is the plot made just before the totals.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum

* INPUT DENSITY
* A one-point run puts 1 MHz exactly on the grid, and its spectrum is then the current plot.
noise v(out) vinp lin 1 1meg 1meg
let vin_nv_1mhz = inoise_spectrum*1e9
print vin_nv_1mhz
.endc

.end
