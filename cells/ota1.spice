.subckt ota1 vdd vss inp inn outp outn vcm nbias pcas pbias nbias2 p1 p1b p2 p2b

* input pair and tail
* long tail: the input common mode follows the output through ci, and tail conductance turns that into drift
* 400 um2 a device: its flicker noise is the largest in-band term. the cascode gm is about 1.5 gm1
xin_p gp inp tail vss sg13_lv_nmos w=100u l=4u ng=20
xin_n gn inn tail vss sg13_lv_nmos w=100u l=4u ng=20
xtail tail nbias vss vss sg13_lv_nmos w=128u l=8u ng=16

* cascodes
* wide and short: weak inversion for gm
xcas_p gp pcas sp vdd sg13_lv_pmos w=160u l=0.3u ng=32
xcas_n gn pcas sn vdd sg13_lv_pmos w=160u l=0.3u ng=32

* static loads
* degenerated for a low gm at 0.1 V of drop, where a strong-inversion device would need 0.35 V
xload_p sp pbias rload_p vdd sg13_lv_pmos w=100u l=2u ng=6
xload_n sn pbias rload_n vdd sg13_lv_pmos w=100u l=2u ng=6
xrload_p vdd rload_p vdd rppd w=3u l=38.5u
xrload_n vdd rload_n vdd rppd w=3u l=38.5u

* steered loads
xtrim_p sp ploc rtrim_p vdd sg13_lv_pmos w=66.66u l=2u ng=4
xtrim_n sn ploc rtrim_n vdd sg13_lv_pmos w=66.66u l=2u ng=4
xrtrim_p vdd rtrim_p vdd rppd w=2u l=38.5u
xrtrim_n vdd rtrim_n vdd rppd w=2u l=38.5u

* local loop on the first-stage common mode
* the reference is a replica of six driver fingers, so the drivers carry a fixed multiple of its current
xref pref pref vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6
xref_sink pref nbias vss vss sg13_lv_nmos w=16u l=8u ng=2
xcref pref vdd cap_cmim w=36.49u l=36.49u
* short sense devices: their gate load on gp and gn sets a pole of both common-mode loops
xsense_p pmir gp ctail vss sg13_lv_nmos w=4u l=0.5u ng=2
xsense_n pmir gn ctail vss sg13_lv_nmos w=4u l=0.5u ng=2
xsense_r1 ploc pref ctail vss sg13_lv_nmos w=4u l=0.5u ng=2
xsense_r2 ploc pref ctail vss sg13_lv_nmos w=4u l=0.5u ng=2
* 10 % over one unit: the steered loads then balance the input pair tail, which sits at a higher drain voltage
xctail ctail nbias vss vss sg13_lv_nmos w=22u l=8u ng=2
* dummy diode: both sides of the sense pair see the same drain voltage
xmir pmir pmir rmir vdd sg13_lv_pmos w=33.34u l=2u ng=2
xrmir vdd rmir vdd rppd w=1u l=38.5u
xdiode ploc ploc rdiode vdd sg13_lv_pmos w=33.34u l=2u ng=2
xrdiode vdd rdiode vdd rppd w=1u l=38.5u

* output stage
* 0.8 um: the gate load on gp damps the pole pair that the cascode source and cc make
* 240 um: near weak inversion the larger gm holds the output against the supply where x1 swings
xdrv_p outp gp vdd vdd sg13_lv_pmos w=240u l=0.8u ng=60
xdrv_n outn gn vdd vdd sg13_lv_pmos w=240u l=0.8u ng=60
* sink cascodes on vcm: the nmos early voltage here is only a few volts
xscas_p outp vcm dsink_p vss sg13_lv_nmos w=80u l=0.3u ng=20
xscas_n outn vcm dsink_n vss sg13_lv_nmos w=80u l=0.3u ng=20
xsink_p dsink_p cmfb vss vss sg13_lv_nmos w=40u l=1u ng=20
xsink_n dsink_n cmfb vss vss sg13_lv_nmos w=40u l=1u ng=20

* cascode compensation
* 3.7 pF: the sampled thermal noise of the first stage falls with cc, and the return ratio stays
* below one between the crossover and the pole pair
xcc_p outp sp cap_cmim w=49.72u l=49.72u
xcc_n outn sn cap_cmim w=49.72u l=49.72u

* cmfb sense
xcs_p outp cmfb cap_cmim w=16.26u l=16.26u
xcs_n outn cmfb cap_cmim w=16.26u l=16.26u
* divider to the sink gates: slows the loop to keep its margin near 60 deg at ff_cold
xcs_g cmfb vss cap_cmim w=23.05u l=23.05u

* cmfb refresh, bank a charged in p1
xca_p aop abg cap_cmim w=8.2u l=8.2u
xca_n aon abg cap_cmim w=8.2u l=8.2u
xsa1n aop p1 vcm vss sg13_lv_nmos w=1u l=1u ng=2
xsa1p aop p1b vcm vdd sg13_lv_pmos w=1u l=1u ng=2
xsa2n aon p1 vcm vss sg13_lv_nmos w=1u l=1u ng=2
xsa2p aon p1b vcm vdd sg13_lv_pmos w=1u l=1u ng=2
xsa3n abg p1 nbias2 vss sg13_lv_nmos w=1u l=1u ng=2
xsa3p abg p1b nbias2 vdd sg13_lv_pmos w=1u l=1u ng=2
xsa4n aop p2 outp vss sg13_lv_nmos w=1u l=1u ng=2
xsa4p aop p2b outp vdd sg13_lv_pmos w=1u l=1u ng=2
xsa5n aon p2 outn vss sg13_lv_nmos w=1u l=1u ng=2
xsa5p aon p2b outn vdd sg13_lv_pmos w=1u l=1u ng=2
xsa6n abg p2 cmfb vss sg13_lv_nmos w=1u l=1u ng=2
xsa6p abg p2b cmfb vdd sg13_lv_pmos w=1u l=1u ng=2

* cmfb refresh, bank b charged in p2
xcb_p bop bbg cap_cmim w=8.2u l=8.2u
xcb_n bon bbg cap_cmim w=8.2u l=8.2u
xsb1n bop p2 vcm vss sg13_lv_nmos w=1u l=1u ng=2
xsb1p bop p2b vcm vdd sg13_lv_pmos w=1u l=1u ng=2
xsb2n bon p2 vcm vss sg13_lv_nmos w=1u l=1u ng=2
xsb2p bon p2b vcm vdd sg13_lv_pmos w=1u l=1u ng=2
xsb3n bbg p2 nbias2 vss sg13_lv_nmos w=1u l=1u ng=2
xsb3p bbg p2b nbias2 vdd sg13_lv_pmos w=1u l=1u ng=2
xsb4n bop p1 outp vss sg13_lv_nmos w=1u l=1u ng=2
xsb4p bop p1b outp vdd sg13_lv_pmos w=1u l=1u ng=2
xsb5n bon p1 outn vss sg13_lv_nmos w=1u l=1u ng=2
xsb5p bon p1b outn vdd sg13_lv_pmos w=1u l=1u ng=2
xsb6n bbg p1 cmfb vss sg13_lv_nmos w=1u l=1u ng=2
xsb6p bbg p1b cmfb vdd sg13_lv_pmos w=1u l=1u ng=2

* no wire load estimates: the benches simulate the extracted layout of this cell

.ends ota1
