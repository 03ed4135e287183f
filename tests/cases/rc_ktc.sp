RC network for the kT/C test of the model's noise bandwidth
.param r_ohm=1k
.param c_farad=1p
.temp 27

vin in 0 dc 0 ac 1
r1 in out {r_ohm}
c1 out 0 {c_farad}

.control
noise v(out) vin dec 40 1 1e13
let vout_uv = onoise_total*1e6
print vout_uv
.endc

.end
