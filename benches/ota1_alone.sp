* ota1_alone: drawn OTA1 open-loop gain in the integrating phase, biased by the bias cell
.include ../cells/bias.spice

* a shunt of 1e10 ohm on every node helps the operating point converge; it is negligible at 10 Hz
.option rshunt=1e10

vsup vsupply 0 dc {vdd}
rsup vsupply vdd 1
vgnd vss 0 0
vrp vrp_src 0 dc {vrefp}
rrp vrp_src vrefp 50
vcm vcm_src 0 dc {vcm}
rcm vcm_src vcm 50
iref vdd iref dc 10u
rref vdd iref 10meg

* integrating phase held: p2 high
vp1 p1_src 0 dc 0
rp1 p1_src p1 50
vp1b p1b_src 0 dc {vdd}
rp1b p1b_src p1b 50
vp2 p2_src 0 dc {vdd}
rp2 p2_src p2 50
vp2b p2b_src 0 dc 0
rp2b p2b_src p2b 50

xbias vdd vss iref vrefp vcm nbias pcas pbias nbias2 vcmi bias
xota1 vdd vss inp inn outp outn vcm nbias pcas pbias nbias2 p1 p1b p2 p2b ota1

* signal in antiphase on the sampling capacitors' bottom plates
vsp sp_src 0 dc {vcm} ac 0.5
rsp sp_src bottomp 50
vsn sn_src 0 dc {vcm} ac -0.5
rsn sn_src bottomn 50

* Cs1 of 2 pF and Ci1 of 8 pF a side, in the integrator's units of 0.5 pF
xcsp1 inp bottomp cap_cmim w=18.26u l=18.26u
xcsp2 inp bottomp cap_cmim w=18.26u l=18.26u
xcsp3 inp bottomp cap_cmim w=18.26u l=18.26u
xcsp4 inp bottomp cap_cmim w=18.26u l=18.26u
xcsn1 inn bottomn cap_cmim w=18.26u l=18.26u
xcsn2 inn bottomn cap_cmim w=18.26u l=18.26u
xcsn3 inn bottomn cap_cmim w=18.26u l=18.26u
xcsn4 inn bottomn cap_cmim w=18.26u l=18.26u
xcip1 inn outp cap_cmim w=18.26u l=18.26u
xcip2 inn outp cap_cmim w=18.26u l=18.26u
xcip3 inn outp cap_cmim w=18.26u l=18.26u
xcip4 inn outp cap_cmim w=18.26u l=18.26u
xcip5 inn outp cap_cmim w=18.26u l=18.26u
xcip6 inn outp cap_cmim w=18.26u l=18.26u
xcip7 inn outp cap_cmim w=18.26u l=18.26u
xcip8 inn outp cap_cmim w=18.26u l=18.26u
xcip9 inn outp cap_cmim w=18.26u l=18.26u
xcip10 inn outp cap_cmim w=18.26u l=18.26u
xcip11 inn outp cap_cmim w=18.26u l=18.26u
xcip12 inn outp cap_cmim w=18.26u l=18.26u
xcip13 inn outp cap_cmim w=18.26u l=18.26u
xcip14 inn outp cap_cmim w=18.26u l=18.26u
xcip15 inn outp cap_cmim w=18.26u l=18.26u
xcip16 inn outp cap_cmim w=18.26u l=18.26u
xcin1 inp outn cap_cmim w=18.26u l=18.26u
xcin2 inp outn cap_cmim w=18.26u l=18.26u
xcin3 inp outn cap_cmim w=18.26u l=18.26u
xcin4 inp outn cap_cmim w=18.26u l=18.26u
xcin5 inp outn cap_cmim w=18.26u l=18.26u
xcin6 inp outn cap_cmim w=18.26u l=18.26u
xcin7 inp outn cap_cmim w=18.26u l=18.26u
xcin8 inp outn cap_cmim w=18.26u l=18.26u
xcin9 inp outn cap_cmim w=18.26u l=18.26u
xcin10 inp outn cap_cmim w=18.26u l=18.26u
xcin11 inp outn cap_cmim w=18.26u l=18.26u
xcin12 inp outn cap_cmim w=18.26u l=18.26u
xcin13 inp outn cap_cmim w=18.26u l=18.26u
xcin14 inp outn cap_cmim w=18.26u l=18.26u
xcin15 inp outn cap_cmim w=18.26u l=18.26u
xcin16 inp outn cap_cmim w=18.26u l=18.26u

* dc paths, open above 1 Hz: each input holds vcmi plus half the output difference, and the cmfb
* node holds nbias2 plus the output common-mode error
einp dinp minp vcmi 0 1
einp_d minp 0 outn outp 0.5
linp dinp inp 1e12
einn dinn minn vcmi 0 1
einn_d minn 0 outp outn 0.5
linn dinn inn 1e12
ecmfb dcmfb mcmfb nbias2 vcm 1
ecmfb_p mcmfb mcmfbp outp 0 0.5
ecmfb_n mcmfbp 0 outn 0 0.5
lcmfb dcmfb xota1.cmfb 1e12

.control
ac dec 20 1 1g
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac dc_gain_db find gain_db at=10
.endc
.end
