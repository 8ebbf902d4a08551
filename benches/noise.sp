* noise: input-referred in-band noise of integrator 1, an estimate from .noise in one held phase
.include held.inc
.param qhold=1 cshort=1e-18

* for the in-band term the summing nodes are driven through large capacitors, which gives the amplifier's own
* input noise. held alone, the summing nodes would integrate their leakage noise on ci1, which the
* sampled circuit does not do
vtest test 0 dc 0 ac 0
etest_p testp 0 test 0 0.5
etest_n testn 0 test 0 -0.5
cshort_p testp s1n {cshort}
cshort_n testn s1p {cshort}

* differential voltage across the two sampling capacitors
esampled_p sampledp 0 xsc1.bottomp xsc1.topp 1
esampled_n sampled sampledp xsc1.bottomn xsc1.topn -1

* sampled term: the noise across both sampling capacitors from 10 kHz up, which is the charge that the phase
* leaves, referred to the input. in-band term: ota1's own input noise from 1 Hz to 10 kHz
.control
noise v(sampled) vrp dec 10 10k 100g 1
print all > sampled.txt

alterparam cshort=1
reset
noise v(x1p, x1n) vtest dec 20 1 10k 1
print all > band.txt
.endc
.end
