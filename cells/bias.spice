.subckt bias vdd vss iref vrefp vcm nbias pcas pbias nbias2 vcmi

* reference branch
* the iref drop across this resistor biases the cascode gates, so the mirror needs no start-up
xrcas iref nbias vss rppd w=0.5u l=25.9u
xref_cas nbias iref nref vss sg13_lv_nmos w=32u l=0.5u ng=8
xref nref nbias vss vss sg13_lv_nmos w=16u l=8u ng=2
xcnbias nbias vss cap_cmim w=18.26u l=18.26u

* load gate, replica of one static load finger
xpbias_r vdd rpbias vdd rppd w=0.5u l=38.5u
xpbias pbias pbias rpbias vdd sg13_lv_pmos w=16.67u l=2u ng=1
xpbias_cas pbias iref npbias vss sg13_lv_nmos w=2u l=0.5u ng=1
xpbias_sink npbias nbias vss vss sg13_lv_nmos w=8u l=8u ng=1
xcpbias pbias vdd cap_cmim w=25.8u l=25.8u

* cascode gate for the pmos loads
* a cascode replica under 46 kOhm: the room above OTA1's first-stage outputs goes to the cascodes, and the
* static loads keep the edge of saturation at ss_hot
xrpcas1 vdd rpcas1 vdd rppd w=0.5u l=38.5u
xrpcas2 rpcas1 rpcas2 vdd rppd w=0.5u l=38.5u
xrpcas3 rpcas2 rpcas3 vdd rppd w=0.5u l=12u
xpcas pcas pcas rpcas3 vdd sg13_lv_pmos w=20u l=0.3u ng=4
* no cascode here: pcas sits too low at ss_cold
xpcas_sink pcas nbias vss vss sg13_lv_nmos w=8u l=8u ng=1
xcpcas pcas vdd cap_cmim w=25.8u l=25.8u

* sink gate reference, replica of one cascoded sink finger
xnb2_src nbias2 pbias rnb2 vdd sg13_lv_pmos w=16.67u l=2u ng=1
xrnb2 vdd rnb2 vdd rppd w=0.5u l=38.5u
xnbias2_cas nbias2 vcm dnbias2 vss sg13_lv_nmos w=2u l=0.3u ng=1
xnbias2 dnbias2 nbias2 vss vss sg13_lv_nmos w=2u l=1u ng=1
xcnbias2 nbias2 vss cap_cmim w=18.26u l=18.26u

* input common mode, a third of the way from vcm to vrefp
xrdiv1 vrefp div1 vss rppd w=0.5u l=192u
xrdiv2 div1 vcmi vss rppd w=0.5u l=192u
xrdiv3 vcmi vcm vss rppd w=0.5u l=192u
xcvcmi vcmi vss cap_cmim w=31.6u l=31.6u

* wire load estimates
xwnref nref vss cparasitic c=2f
xwrpbias rpbias vss cparasitic c=2f
xwnpbias npbias vss cparasitic c=2f
xwrpcas1 rpcas1 vss cparasitic c=2f
xwrpcas2 rpcas2 vss cparasitic c=2f
xwrpcas3 rpcas3 vss cparasitic c=2f
xwrnb2 rnb2 vss cparasitic c=2f
xwdnbias2 dnbias2 vss cparasitic c=2f
xwdiv1 div1 vss cparasitic c=2f

.ends bias
