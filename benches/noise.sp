* noise: input-referred in-band noise of integrator 1, an estimate from .noise in each held phase
.include held.inc
.param qhold=1 cshort=1e-18

* for the in-band term the summing nodes are driven through large capacitors, which gives the amplifier's own
* input-referred noise. held alone, the summing nodes would integrate their leakage noise on ci1, which the
* sampled circuit does not do
vtest test 0 dc 0 ac 0
etest_p testp 0 test 0 0.5
etest_n testn 0 test 0 -0.5
cshort_p testp s1n {cshort}
cshort_n testn s1p {cshort}

* differential voltage across the two sampling capacitors
esampled_p sampledp 0 xsc1.bottomp xsc1.topp 1
esampled_n sampled sampledp xsc1.bottomn xsc1.topn -1

* the sampled terms are the noise across the two sampling capacitors in each phase, from 10 kHz up, which
* is the charge that each phase leaves, referred to the input; it folds into the band by the oversampling
* ratio. the in-band term is ota1's own
* input noise from 1 Hz to 10 kHz, which reaches the modulator input one to one. ngspice has no periodic
* noise analysis, so the sum is an estimate
.control
alterparam hold=1
reset
noise v(sampled) vrp dec 10 10k 100g
let total = onoise_total^2
set p1_out = "$&total"

alterparam hold=0
reset
noise v(sampled) vrp dec 10 10k 100g
let total = onoise_total^2
set p2_out = "$&total"

alterparam cshort=1
reset
noise v(x1p, x1n) vtest dec 20 1 10k
let total = inoise_total^2
set band = "$&total"

let sampled = ($p1_out + $p2_out)/128
let vn_sampled_uvrms = 1e6*sqrt(sampled)
let vn_band_uvrms = 1e6*sqrt($band)
let vn_uvrms = 1e6*sqrt(sampled + $band)
print vn_sampled_uvrms vn_band_uvrms
print vn_uvrms
.endc
.end
