* ota1, extracted by Magic
.subckt ota1 vdd vss inp inn outp outn vcm nbias pcas pbias nbias2 p1 p1b p2 p2b
X0 gp pcas sp vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
X1 aon p2 outn vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X2 sn pcas gn vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
X3 gn pcas sn vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
X4 gp pcas sp vdd sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
X5 gp pcas sn vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
X6 gp pbias sp vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
X7 outp gp vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X8 gp pcas sp vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u
+ l=0.3u pre_layout=0
X9 outp sp cap_cmim l=18.25u w=18.25u
C0 gp vss 4.1f
.ends
