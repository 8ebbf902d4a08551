* ota1_ol: ota1 open-loop gain in its integrator, integrating phase
.include held.inc

.control
alterparam acref=1
reset
ac dec 20 10 1g
let gain = (v(x1p) - v(x1n)) / (v(s1n) - v(s1p))
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=10
let corner_db = dc_gain_db - 3
meas ac f3db_hz when gain_db=$&corner_db
let gbw_hz = f3db_hz*10^(dc_gain_db/20)
print gbw_hz
.endc
.end
