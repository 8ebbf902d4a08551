* psrr: integrator 1 held in p2 after real clock cycles from the supply ramp, a tone on the references, then on vdd
.param vdd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3 fclk=2.56e6
.param tper={1/fclk} t0=1.5u tq=5n
.param fripple=1meg tref=4.25u tvdd=7.25u aref=10m avdd=20m

* trapezoidal runs through without a time-step guide, since no comparator decides at a p1 edge. reltol stays
* at 3e-4: at 5e-4 the held level of x1 moved by up to 2 mV at ss_cold
.option method=trap reltol=3e-4 abstol=1e-12 vntol=1e-7

* supply ramped from zero, then 1 MHz ripple from tvdd
vsup vsupply_ramp 0 pwl(0 0 1u {vdd})
vripple vsupply vsupply_ramp sin(0 {avdd} {fripple} {tvdd})
rsup vsupply vdd 1
vgnd vss 0 0

* references with the signal tone in antiphase from tref to tvdd, a whole number of periods
vrp vrp_dc 0 {vrefp}
vrp_on vrp_on vrp_dc sin(0 {aref/2} {fripple} {tref})
vrp_off vrp_src vrp_on sin(0 {-aref/2} {fripple} {tvdd})
rrp vrp_src vrefp 50
vrn vrn_dc 0 {vrefn}
vrn_on vrn_on vrn_dc sin(0 {-aref/2} {fripple} {tref})
vrn_off vrn_src vrn_on sin(0 {aref/2} {fripple} {tvdd})
rrn vrn_src vrefn 50
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 50

* zero input
vip vip_src 0 {vcm}
rip vip_src vinp 500
vin vin_src 0 {vcm}
rin vin_src vinn 500

iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* p1 through the ramp, six cycles with 1 ns edges, then held low in p2
vclk clk_src 0 pwl(0 0 1u {vdd}
+ {t0} {vdd} {t0+1n} 0 {t0+0.5*tper} 0 {t0+0.5*tper+1n} {vdd}
+ {t0+tper} {vdd} {t0+tper+1n} 0 {t0+1.5*tper} 0 {t0+1.5*tper+1n} {vdd}
+ {t0+2*tper} {vdd} {t0+2*tper+1n} 0 {t0+2.5*tper} 0 {t0+2.5*tper+1n} {vdd}
+ {t0+3*tper} {vdd} {t0+3*tper+1n} 0 {t0+3.5*tper} 0 {t0+3.5*tper+1n} {vdd}
+ {t0+4*tper} {vdd} {t0+4*tper+1n} 0 {t0+4.5*tper} 0 {t0+4.5*tper+1n} {vdd}
+ {t0+5*tper} {vdd} {t0+5*tper+1n} 0)
rclk clk_src clk 50

* bench logic for v, changing in p1 as the latch does
* ci starts uncharged in p1, and v alternating from -1 steps x1 by a1 of the reference and back, so the last
* p2, at v = +1, holds x1 near zero
vq q_src 0 pwl(0 0
+ {t0+0.5*tper+tq} 0 {t0+0.5*tper+tq+1n} {vdd} {t0+1.5*tper+tq} {vdd} {t0+1.5*tper+tq+1n} 0
+ {t0+2.5*tper+tq} 0 {t0+2.5*tper+tq+1n} {vdd} {t0+3.5*tper+tq} {vdd} {t0+3.5*tper+tq+1n} 0
+ {t0+4.5*tper+tq} 0 {t0+4.5*tper+tq+1n} {vdd})
rq q_src q 50
vqb qb_src 0 pwl(0 0 1u {vdd}
+ {t0+0.5*tper+tq} {vdd} {t0+0.5*tper+tq+1n} 0 {t0+1.5*tper+tq} 0 {t0+1.5*tper+tq+1n} {vdd}
+ {t0+2.5*tper+tq} {vdd} {t0+2.5*tper+tq+1n} 0 {t0+3.5*tper+tq} 0 {t0+3.5*tper+tq+1n} {vdd}
+ {t0+4.5*tper+tq} {vdd} {t0+4.5*tper+tq+1n} 0)
rqb qb_src qb 50

xbias vdd vss iref vrefp vcm nbias pcas pbias nbias2 vcmi bias
xclock vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen
xsc1 vdd vss vinp vinn vrefp vrefn vcm vcmi s1p s1n x1p x1n q qb p1 p1b p1d p1db p2 p2b p2d p2db sc1
xota1 vdd vss s1n s1p x1p x1n vcm nbias pcas pbias nbias2 p1 p1b p2 p2b ota1
xsc2 vdd vss x1p x1n vrefp vrefn vcm vcmi s2p s2n x2p x2n q qb p1 p1b p1d p1db p2 p2b p2d p2db sc2
xota2 vdd vss s2n s2p x2p x2n vcm nbias pcas pbias nbias2 p1 p1b p2 p2b ota2

xw1 x1p vss cparasitic c=20f
xw2 x1n vss cparasitic c=20f
xw3 x2p vss cparasitic c=10f
xw4 x2n vss cparasitic c=10f

.control
save v(x1p) v(x1n) v(vsupply) v(vrp_src) v(vrn_src)
tran 2n 9.75u 0 10n uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata psrr.txt v(x1p) v(x1n) v(vsupply) v(vrp_src) v(vrn_src)
.endc
.end
