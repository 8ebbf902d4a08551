* both integrators held in one phase, for ac and noise benches
.param hold=0 qhold=1 acref=0 acvdd=0
* v changes a quarter period after the clock edge, inside p1 as the latch's does. at ss_hot p2 and p2d
* fall 8.5 and 13.5 ns after the edge, and a change 5 ns after it was integrated in the tail of p2
.param tper={1/fclk} t0=1.5u tq={tper/4}
.option method=gear reltol=3e-4 abstol=1e-12 vntol=1e-7

* a shunt of 1e10 ohm on every node helps the operating point converge; it is negligible
* at the loop crossovers and above the band edge
.option rshunt=1e10

* each source has its held value as dc and a transient from the supply ramp, which the operating-point
* run follows to reach the held phase with the real clock
vsup vsupply 0 dc {vdd} ac {acvdd} pwl(0 0 1u {vdd})
rsup vsupply vdd 1
vgnd vss 0 0

* references carry the signal ac in antiphase
vrp vrp_src 0 dc {vrefp} ac {acref/2}
rrp vrp_src vrefp 50
vrn vrn_src 0 dc {vrefn} ac {-acref/2}
rrn vrn_src vrefn 50
vcm vcm_src 0 dc {vcm}
rcm vcm_src vcm 50
vip vip_src 0 dc {vcm}
rip vip_src vinp 500
vin vin_src 0 dc {vcm}
rin vin_src vinn 500
iref vdd iref dc 10u pwl(0 0 1u 10u)
rref vdd iref 10meg

* clock: p1 through the ramp, sixteen cycles with 1 ns edges whose last p2 lasts a whole period, then high
* for a hold in p1. one settle run reads the p2 state at the end of that period and the p1 state half a
* period later
* at ss_cold the common mode of ota2 takes more than six cycles to settle after the ramp, and a held
* state taken earlier gave no operating point
vclk clk_src 0 dc {hold*vdd} pwl(0 0 1u {vdd}
+ {t0} {vdd} {t0+1n} 0 {t0+0.5*tper} 0 {t0+0.5*tper+1n} {vdd}
+ {t0+1*tper} {vdd} {t0+1*tper+1n} 0 {t0+1.5*tper} 0 {t0+1.5*tper+1n} {vdd}
+ {t0+2*tper} {vdd} {t0+2*tper+1n} 0 {t0+2.5*tper} 0 {t0+2.5*tper+1n} {vdd}
+ {t0+3*tper} {vdd} {t0+3*tper+1n} 0 {t0+3.5*tper} 0 {t0+3.5*tper+1n} {vdd}
+ {t0+4*tper} {vdd} {t0+4*tper+1n} 0 {t0+4.5*tper} 0 {t0+4.5*tper+1n} {vdd}
+ {t0+5*tper} {vdd} {t0+5*tper+1n} 0 {t0+5.5*tper} 0 {t0+5.5*tper+1n} {vdd}
+ {t0+6*tper} {vdd} {t0+6*tper+1n} 0 {t0+6.5*tper} 0 {t0+6.5*tper+1n} {vdd}
+ {t0+7*tper} {vdd} {t0+7*tper+1n} 0 {t0+7.5*tper} 0 {t0+7.5*tper+1n} {vdd}
+ {t0+8*tper} {vdd} {t0+8*tper+1n} 0 {t0+8.5*tper} 0 {t0+8.5*tper+1n} {vdd}
+ {t0+9*tper} {vdd} {t0+9*tper+1n} 0 {t0+9.5*tper} 0 {t0+9.5*tper+1n} {vdd}
+ {t0+10*tper} {vdd} {t0+10*tper+1n} 0 {t0+10.5*tper} 0 {t0+10.5*tper+1n} {vdd}
+ {t0+11*tper} {vdd} {t0+11*tper+1n} 0 {t0+11.5*tper} 0 {t0+11.5*tper+1n} {vdd}
+ {t0+12*tper} {vdd} {t0+12*tper+1n} 0 {t0+12.5*tper} 0 {t0+12.5*tper+1n} {vdd}
+ {t0+13*tper} {vdd} {t0+13*tper+1n} 0 {t0+13.5*tper} 0 {t0+13.5*tper+1n} {vdd}
+ {t0+14*tper} {vdd} {t0+14*tper+1n} 0 {t0+14.5*tper} 0 {t0+14.5*tper+1n} {vdd}
+ {t0+15*tper} {vdd} {t0+15*tper+1n} 0 {t0+16*tper} 0 {t0+16*tper+1n} {hold*vdd})
rclk clk_src clk 50

* bench logic for v, changing in p1 as the latch does
* ci starts uncharged, and v runs in groups of four (-1 +1 +1 -1, the last group reversed) so that both x1
* and x2 end each group near zero. the held operating point has both integrators at zero, and a plain
* alternation left x2 with about 0.6 V of differential output, too far for direct iteration to reach it
vq q_src 0 dc {qhold*vdd} pwl(0 0
+ {t0+0.5*tper+tq} 0 {t0+0.5*tper+tq+1n} {vdd} {t0+2.5*tper+tq} {vdd} {t0+2.5*tper+tq+1n} 0
+ {t0+4.5*tper+tq} 0 {t0+4.5*tper+tq+1n} {vdd} {t0+6.5*tper+tq} {vdd} {t0+6.5*tper+tq+1n} 0
+ {t0+8.5*tper+tq} 0 {t0+8.5*tper+tq+1n} {vdd} {t0+10.5*tper+tq} {vdd} {t0+10.5*tper+tq+1n} 0
+ {t0+11.5*tper+tq} 0 {t0+11.5*tper+tq+1n} {vdd} {t0+12.5*tper+tq} {vdd} {t0+12.5*tper+tq+1n} 0
+ {t0+14.5*tper+tq} 0 {t0+14.5*tper+tq+1n} {qhold*vdd})
rq q_src q 50
vqb qb_src 0 dc {(1 - qhold)*vdd} pwl(0 0 1u {vdd}
+ {t0+0.5*tper+tq} {vdd} {t0+0.5*tper+tq+1n} 0 {t0+2.5*tper+tq} 0 {t0+2.5*tper+tq+1n} {vdd}
+ {t0+4.5*tper+tq} {vdd} {t0+4.5*tper+tq+1n} 0 {t0+6.5*tper+tq} 0 {t0+6.5*tper+tq+1n} {vdd}
+ {t0+8.5*tper+tq} {vdd} {t0+8.5*tper+tq+1n} 0 {t0+10.5*tper+tq} 0 {t0+10.5*tper+tq+1n} {vdd}
+ {t0+11.5*tper+tq} {vdd} {t0+11.5*tper+tq+1n} 0 {t0+12.5*tper+tq} 0 {t0+12.5*tper+tq+1n} {vdd}
+ {t0+14.5*tper+tq} {vdd} {t0+14.5*tper+tq+1n} {(1 - qhold)*vdd})
rqb qb_src qb 50
vcompclk compclk 0 dc 0

xbias vdd vss iref vrefp vcm nbias pcas pbias nbias2 vcmi bias
xclock vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen
xsc1 vdd vss vinp vinn vrefp vrefn vcm vcmi s1p s1n x1p x1n q qb p1 p1b p1d p1db p2 p2b p2d p2db sc1
xota1 vdd vss s1n s1p x1p x1n vcm nbias pcas pbias nbias2 p1 p1b p2 p2b ota1
xsc2 vdd vss x1p x1n vrefp vrefn vcm vcmi s2p s2n x2p x2n q qb p1 p1b p1d p1db p2 p2b p2d p2db sc2
xota2 vdd vss s2n s2p x2p x2n vcm nbias pcas pbias nbias2 p1 p1b p2 p2b ota2
* the comparator is held in reset, and its output latch is tipped one way so that the operating point
* search has no metastable solution to find
xcomp vdd vss x2p x2n compclk qcomp qcompb comparator
rqcomp qcomp vdd 1meg
rqcompb qcompb vss 1meg

xw1 x1p vss cparasitic c=20f
xw2 x1n vss cparasitic c=20f
xw3 x2p vss cparasitic c=10f
xw4 x2n vss cparasitic c=10f

* dc paths for nodes that only capacitors and open switches touch, open above 1 Hz
* each summing node holds vcmi plus half the output difference, so the dc loop closes differentially
* only; tying its common mode to the output's would add a positive common-mode loop
esum1p dsum1p msum1p vcmi 0 1
esum1p_d msum1p 0 x1p x1n 0.5
lsum1p dsum1p s1p 1e12
esum1n dsum1n msum1n vcmi 0 1
esum1n_d msum1n 0 x1n x1p 0.5
lsum1n dsum1n s1n 1e12
esum2p dsum2p msum2p vcmi 0 1
esum2p_d msum2p 0 x2p x2n 0.5
lsum2p dsum2p s2p 1e12
esum2n dsum2n msum2n vcmi 0 1
esum2n_d msum2n 0 x2n x2p 0.5
lsum2n dsum2n s2n 1e12

* each cmfb control node holds nbias2 plus the output common-mode error
ecmfb1 dcmfb1 mcmfb1 nbias2 vcm 1
ecmfb1_p mcmfb1 mcmfb1p x1p 0 0.5
ecmfb1_n mcmfb1p 0 x1n 0 0.5
lcmfb1 dcmfb1 xota1.cmfb 1e12
ecmfb2 dcmfb2 mcmfb2 nbias2 vcm 1
ecmfb2_p mcmfb2 mcmfb2p x2p 0 0.5
ecmfb2_n mcmfb2p 0 x2n 0 0.5
lcmfb2 dcmfb2 xota2.cmfb 1e12
