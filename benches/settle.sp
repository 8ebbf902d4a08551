* settle: integrator 1 step settling, mid-range and near both ends of x1's swing
.param vdd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3 fclk=2.56e6
.param tper={1/fclk} tstart=2u

* step cycles, each followed by a hold in p2 until the clock resumes two cycles later
.param nmid=12 ntop=15 nbottom=19
.param tmid={tstart + nmid*tper} ttop={tstart + ntop*tper} tbottom={tstart + nbottom*tper}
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

* input u as a share of full scale, changed in p2 a quarter period ahead of the cycle that samples it. the mid
* step is u = +0.9 against v = -1 from about -0.32 V. one cycle of +0.25 against -1 takes x1 to about +0.15 V
* for the top step (+0.9 against -1), and two cycles of -1 against +1 take it to about -0.16 V for the bottom
* step (-0.9 against +1)
vu u 0 pwl(0 0.9 {ttop - 1.25*tper} 0.9 {ttop - 1.25*tper + 1n} 0.25 {ttop - tper/4} 0.25 {ttop - tper/4 + 1n} 0.9
+ {tbottom - 2.25*tper} 0.9 {tbottom - 2.25*tper + 1n} -1 {tbottom - tper/4} -1 {tbottom - tper/4 + 1n} -0.9)
bip vip_src 0 v = {vcm} + v(u)*{(vrefp - vrefn)/2}
rip vip_src vinp 500
bin vin_src 0 v = {vcm} - v(u)*{(vrefp - vrefn)/2}
rin vin_src vinn 500
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* clock with 1 ns edges, held low from each step cycle's p2 until two cycles on, so that the step settles fully
bclk clk_src 0 v = {vdd} * (time > tstart) * min(1, max(0, (time - tstart - tper*floor((time - tstart)/tper))/1n))
+ * min(1, max(0, (tper/2 - 1n - (time - tstart - tper*floor((time - tstart)/tper)))/1n))
+ * ((time < tmid + tper/2 - 20n) + (time >= tmid + 2*tper) * (time < ttop + tper/2 - 20n)
+ + (time >= ttop + 2*tper) * (time < tbottom + tper/2 - 20n))
rclk clk_src clk 50

* bench logic for v: +1 until the mid step's p1, -1 through the top step, then +1
vq q_src 0 pwl(0 0 1u {vdd} {tmid + 10n} {vdd} {tmid + 11n} 0 {ttop + 2*tper + 10n} 0 {ttop + 2*tper + 11n} {vdd})
rq q_src q 50
vqb qb_src 0 pwl(0 0 {tmid + 10n} 0 {tmid + 11n} {vdd} {ttop + 2*tper + 10n} {vdd} {ttop + 2*tper + 11n} 0)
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
tran 0.2n 10.2u 0 1n uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settle.txt v(x1p) v(x1n) v(p2)
.endc
.end
