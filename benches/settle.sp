* settle: integrator 1 step settling, u = +0.9 against v = -1
.param vdd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3 fclk=2.56e6
.param tper={1/fclk} tstart=2u nbefore=12
.param tstep={tstart + nbefore*tper} thold={tstep + tper/2 - 20n}
.param uin=0.9
.option method=gear reltol=1e-4

vsup vsupply 0 pwl(0 0 1u {vdd})
rsup vsupply vdd 1
vgnd vss 0 0

vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 50
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 50
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 50
vip vip_src 0 {vcm + uin*(vrefp - vrefn)/2}
rip vip_src vinp 500
vin vin_src 0 {vcm - uin*(vrefp - vrefn)/2}
rin vin_src vinn 500
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* clock with 1 ns edges, held low from the step cycle's p2 on so that the step settles fully
bclk clk_src 0 v = {vdd} * (time < thold) * min(1, max(0, (time - tstart - tper*floor((time - tstart)/tper))/1n)) * min(1, max(0, (tper/2 - 1n - (time - tstart - tper*floor((time - tstart)/tper)))/1n)) * (time > tstart)
rclk clk_src clk 50

* bench logic for v: +1 until the step cycle's p1, then -1
vq q_src 0 pwl(0 0 1u {vdd} {tstep + 10n} {vdd} {tstep + 11n} 0)
rq q_src q 50
vqb qb_src 0 pwl(0 0 {tstep + 10n} 0 {tstep + 11n} {vdd})
rqb qb_src qb 50

xbias vdd vss iref vrefp vcm nbias pcas pbias nbias2 vcmi bias
xclock vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen
xsc1 vdd vss vinp vinn vrefp vrefn vcm vcmi s1p s1n x1p x1n q qb p1 p1b p1d p1db p2 p2b p2d p2db sc1
xota1 vdd vss s1n s1p x1p x1n vcm nbias pcas pbias nbias2 p1 p1b p2 p2b ota1
xsc2 vdd vss x1p x1n vrefp vrefn vcm vcmi s2p s2n x2p x2n q qb p1 p1b p1d p1db p2 p2b p2d p2db sc2
xota2 vdd vss s2n s2p x2p x2n vcm nbias pcas pbias nbias2 p1 p1b p2 p2b ota2
xcomp vdd vss x2p x2n p1 qcomp qcompb comparator

* wire load estimates as in the top
xw1 x1p vss cparasitic c=20f
xw2 x1n vss cparasitic c=20f
xw3 x2p vss cparasitic c=10f
xw4 x2n vss cparasitic c=10f

.control
tran 0.2n 8.4u 0 1n uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settle.txt v(x1p) v(x1n) v(p2)
.endc
.end
