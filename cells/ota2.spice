.subckt ota2 vdd vss inp inn outp outn vcm nbias pcas pbias nbias2 p1 p1b p2 p2b

* input pair and tail
* long tail: the input common mode follows the output through ci, and tail conductance turns that into drift
* long enough that the cascode gm is twice gm1
xin_p gp inp tail vss sg13_lv_nmos w=10u l=5u ng=2
xin_n gn inn tail vss sg13_lv_nmos w=10u l=5u ng=2
xtail tail nbias vss vss sg13_lv_nmos w=32u l=8u ng=4

* cascodes
* wide and short: weak inversion for gm
xcas_p gp pcas sp vdd sg13_lv_pmos w=40u l=0.3u ng=8
xcas_n gn pcas sn vdd sg13_lv_pmos w=40u l=0.3u ng=8

* static loads
* degenerated for a low gm at 0.1 V of drop, where a strong-inversion device would need 0.35 V
xload_p sp pbias rload_p vdd sg13_lv_pmos w=16.67u l=2u ng=1
xload_n sn pbias rload_n vdd sg13_lv_pmos w=16.67u l=2u ng=1
xrload_p vdd rload_p vdd rppd w=0.5u l=38.5u
xrload_n vdd rload_n vdd rppd w=0.5u l=38.5u

* steered loads
xtrim_p sp ploc rtrim_p vdd sg13_lv_pmos w=33.33u l=2u ng=2
xtrim_n sn ploc rtrim_n vdd sg13_lv_pmos w=33.33u l=2u ng=2
xrtrim_p vdd rtrim_p vdd rppd w=1u l=38.5u
xrtrim_n vdd rtrim_n vdd rppd w=1u l=38.5u

* local loop on the first-stage common mode
* the reference is a replica of one driver finger, so the drivers carry a fixed multiple of its current
xref pref pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xref_sink pref nbias vss vss sg13_lv_nmos w=8u l=8u ng=1
xcref pref vdd cap_cmim w=25.8u l=25.8u
xsense_p pmir gp ctail vss sg13_lv_nmos w=2u l=0.5u ng=1
xsense_n pmir gn ctail vss sg13_lv_nmos w=2u l=0.5u ng=1
xsense_r1 ploc pref ctail vss sg13_lv_nmos w=2u l=0.5u ng=1
xsense_r2 ploc pref ctail vss sg13_lv_nmos w=2u l=0.5u ng=1
xctail ctail nbias vss vss sg13_lv_nmos w=8.8u l=8u ng=1
* dummy diode: both sides of the sense pair see the same drain voltage
xmir pmir pmir rmir vdd sg13_lv_pmos w=16.67u l=2u ng=1
xrmir vdd rmir vdd rppd w=0.5u l=38.5u
xdiode ploc ploc rdiode vdd sg13_lv_pmos w=16.67u l=2u ng=1
xrdiode vdd rdiode vdd rppd w=0.5u l=38.5u

* output stage
xdrv_p outp gp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3
xdrv_n outn gn vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3
* sink cascodes on vcm: the nmos early voltage here is only a few volts
xscas_p outp vcm dsink_p vss sg13_lv_nmos w=12u l=0.3u ng=3
xscas_n outn vcm dsink_n vss sg13_lv_nmos w=12u l=0.3u ng=3
xsink_p dsink_p cmfb vss vss sg13_lv_nmos w=6u l=1u ng=3
xsink_n dsink_n cmfb vss vss sg13_lv_nmos w=6u l=1u ng=3

* cascode compensation
* 0.75 pF: at 0.5 pF the local common-mode loop had 48 deg at ff_cold
xcc_p outp sp cap_cmim w=22.36u l=22.36u
xcc_n outn sn cap_cmim w=22.36u l=22.36u

* cmfb sense
xcs_p outp cmfb cap_cmim w=8.2u l=8.2u
xcs_n outn cmfb cap_cmim w=8.2u l=8.2u
* divider to the sink gates: slows the loop to keep its margin near 60 deg at ff_cold
xcs_g cmfb vss cap_cmim w=16.3u l=16.3u

* cmfb refresh, bank a charged in p1
xca_p aop abg cap_cmim w=4.1u l=4.1u
xca_n aon abg cap_cmim w=4.1u l=4.1u
xsa1n aop p1 vcm vss sg13_lv_nmos w=0.5u l=1u
xsa1p aop p1b vcm vdd sg13_lv_pmos w=0.5u l=1u
xsa2n aon p1 vcm vss sg13_lv_nmos w=0.5u l=1u
xsa2p aon p1b vcm vdd sg13_lv_pmos w=0.5u l=1u
xsa3n abg p1 nbias2 vss sg13_lv_nmos w=0.5u l=1u
xsa3p abg p1b nbias2 vdd sg13_lv_pmos w=0.5u l=1u
xsa4n aop p2 outp vss sg13_lv_nmos w=0.5u l=1u
xsa4p aop p2b outp vdd sg13_lv_pmos w=0.5u l=1u
xsa5n aon p2 outn vss sg13_lv_nmos w=0.5u l=1u
xsa5p aon p2b outn vdd sg13_lv_pmos w=0.5u l=1u
xsa6n abg p2 cmfb vss sg13_lv_nmos w=0.5u l=1u
xsa6p abg p2b cmfb vdd sg13_lv_pmos w=0.5u l=1u

* cmfb refresh, bank b charged in p2
xcb_p bop bbg cap_cmim w=4.1u l=4.1u
xcb_n bon bbg cap_cmim w=4.1u l=4.1u
xsb1n bop p2 vcm vss sg13_lv_nmos w=0.5u l=1u
xsb1p bop p2b vcm vdd sg13_lv_pmos w=0.5u l=1u
xsb2n bon p2 vcm vss sg13_lv_nmos w=0.5u l=1u
xsb2p bon p2b vcm vdd sg13_lv_pmos w=0.5u l=1u
xsb3n bbg p2 nbias2 vss sg13_lv_nmos w=0.5u l=1u
xsb3p bbg p2b nbias2 vdd sg13_lv_pmos w=0.5u l=1u
xsb4n bop p1 outp vss sg13_lv_nmos w=0.5u l=1u
xsb4p bop p1b outp vdd sg13_lv_pmos w=0.5u l=1u
xsb5n bon p1 outn vss sg13_lv_nmos w=0.5u l=1u
xsb5p bon p1b outn vdd sg13_lv_pmos w=0.5u l=1u
xsb6n bbg p1 cmfb vss sg13_lv_nmos w=0.5u l=1u
xsb6p bbg p1b cmfb vdd sg13_lv_pmos w=0.5u l=1u

* wire load estimates
* internal nets only; the extraction replaces this group
xw_gp gp vss cparasitic c=8f
xw_gn gn vss cparasitic c=8f
xw_sp sp vss cparasitic c=5f
xw_sn sn vss cparasitic c=5f
xw_tail tail vss cparasitic c=3f
xw_ploc ploc vss cparasitic c=6f
xw_pmir pmir vss cparasitic c=3f
xw_ctail ctail vss cparasitic c=3f
xw_pref pref vss cparasitic c=3f
xw_cmfb cmfb vss cparasitic c=6f
xw_dsink_p dsink_p vss cparasitic c=3f
xw_dsink_n dsink_n vss cparasitic c=3f

.ends ota2
