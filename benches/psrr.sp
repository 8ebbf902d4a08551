* psrr: integrator 1 in p2, signal through the references against ripple on vdd
.include held.inc
.param hold=0 qhold=1

.control
alterparam acref=1
alterparam acvdd=0
reset
ac lin 1 1meg 1meg
let gain = mag(v(x1p) - v(x1n))
set gain_signal = "$&gain"

alterparam acref=0
alterparam acvdd=1
reset
ac lin 1 1meg 1meg

let psrr_db = 20*log10($gain_signal/mag(v(x1p) - v(x1n)))
print psrr_db
.endc
.end
