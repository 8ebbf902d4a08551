* psrr: integrator 1 held in p2 at the states that the loop visits, after real clock cycles from the supply
* ramp, a tone on the references at the first hold, then on vdd through every hold
.param vdd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3 fclk=2.56e6
* v and the input change a quarter period into p1, after p2d has fallen at every corner (13.5 ns after the
* edge at ss_hot). a change 5 ns after the edge was integrated in the tail of p2
.param tper={1/fclk} t0=1.5u tq={tper/4}
* each window starts half a microsecond into its hold, since the tail of the hold's first clock edge stays
* larger than the supply tone for about 0.4 us at tt
.param fripple=1meg aref=10m avdd=20m settle=0.5u window=1u reference=2u

* trapezoidal runs through without a time-step guide, since no comparator decides at a p1 edge. reltol stays
* at 3e-4. a run at 1e-4 held every level within 0.1 mV of it and moved no figure by more than 0.02 dB
* (ss_cold). xmu below one half damps the trapezoidal rule: without it one mismatch sample at ss_cold
* stopped on the supply ramp at 0.49 us, and with it that sample reads within 0.02 dB of a gear run
.option method=trap reltol=3e-4 abstol=1e-12 vntol=1e-7 xmu=0.45

* supply ramped from zero, then 1 MHz ripple from tvdd
vsup vsupply_ramp 0 pwl(0 0 1u {vdd})
vripple vsupply vsupply_ramp sin(0 {avdd} {fripple} {tvdd})
rsup vsupply vdd 1
vgnd vss 0 0

* references with the signal tone in antiphase from tref, the start of the first hold, to tvdd, a whole number
* of periods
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

iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* hold schedule, from the table of states in benches/psrr.py
.param hold1={t0+5*tper} tref={hold1} tvdd={tref+reference} end1={tvdd+settle+window}
.param hold2={end1+1.5*tper} end2={hold2+settle+window}
.param hold3={end2+0.5*tper} end3={hold3+settle+window}
.param hold4={end3+2.5*tper} end4={hold4+settle+window}
.param hold5={end4+0.5*tper} end5={hold5+settle+window}

* p1 through the ramp, then the cycles of each state, each hold in p2 ending at a rising edge
vclk clk_src 0 pwl(0 0 1u {vdd}
+ {t0} {vdd} {t0+1n} 0
+ {t0+0.5*tper} 0 {t0+0.5*tper+1n} {vdd}
+ {t0+1*tper} {vdd} {t0+1*tper+1n} 0
+ {t0+1.5*tper} 0 {t0+1.5*tper+1n} {vdd}
+ {t0+2*tper} {vdd} {t0+2*tper+1n} 0
+ {t0+2.5*tper} 0 {t0+2.5*tper+1n} {vdd}
+ {t0+3*tper} {vdd} {t0+3*tper+1n} 0
+ {t0+3.5*tper} 0 {t0+3.5*tper+1n} {vdd}
+ {t0+4*tper} {vdd} {t0+4*tper+1n} 0
+ {t0+4.5*tper} 0 {t0+4.5*tper+1n} {vdd}
+ {t0+5*tper} {vdd} {t0+5*tper+1n} 0
+ {end1} 0 {end1+1n} {vdd}
+ {end1+0.5*tper} {vdd} {end1+0.5*tper+1n} 0
+ {end1+1*tper} 0 {end1+1*tper+1n} {vdd}
+ {end1+1.5*tper} {vdd} {end1+1.5*tper+1n} 0
+ {end2} 0 {end2+1n} {vdd}
+ {end2+0.5*tper} {vdd} {end2+0.5*tper+1n} 0
+ {end3} 0 {end3+1n} {vdd}
+ {end3+0.5*tper} {vdd} {end3+0.5*tper+1n} 0
+ {end3+1*tper} 0 {end3+1*tper+1n} {vdd}
+ {end3+1.5*tper} {vdd} {end3+1.5*tper+1n} 0
+ {end3+2*tper} 0 {end3+2*tper+1n} {vdd}
+ {end3+2.5*tper} {vdd} {end3+2.5*tper+1n} 0
+ {end4} 0 {end4+1n} {vdd}
+ {end4+0.5*tper} {vdd} {end4+0.5*tper+1n} 0)
rclk clk_src clk 50

* bench logic for v, and the differential input that each state's cycles sample
vq q_src 0 pwl(0 0
+ {t0+0.5*tper+tq} 0 {t0+0.5*tper+tq+1n} {vdd}
+ {t0+1.5*tper+tq} {vdd} {t0+1.5*tper+tq+1n} 0
+ {t0+2.5*tper+tq} 0 {t0+2.5*tper+tq+1n} {vdd}
+ {t0+3.5*tper+tq} {vdd} {t0+3.5*tper+tq+1n} 0
+ {end1+tq} 0 {end1+tq+1n} {vdd}
+ {end3+tq} {vdd} {end3+tq+1n} 0)
rq q_src q 50
vqb qb_src 0 pwl(0 0 1u {vdd}
+ {t0+0.5*tper+tq} {vdd} {t0+0.5*tper+tq+1n} 0
+ {t0+1.5*tper+tq} 0 {t0+1.5*tper+tq+1n} {vdd}
+ {t0+2.5*tper+tq} {vdd} {t0+2.5*tper+tq+1n} 0
+ {t0+3.5*tper+tq} 0 {t0+3.5*tper+tq+1n} {vdd}
+ {end1+tq} {vdd} {end1+tq+1n} 0
+ {end3+tq} 0 {end3+tq+1n} {vdd})
rqb qb_src qb 50
vip vip_src 0 pwl(0 {vcm}
+ {t0+3.5*tper+tq} {vcm} {t0+3.5*tper+tq+1n} {vcm-0.3}
+ {end1+tq} {vcm-0.3} {end1+tq+1n} {vcm-0.11}
+ {end2+tq} {vcm-0.11} {end2+tq+1n} {vcm+0.14}
+ {end3+tq} {vcm+0.14} {end3+tq+1n} {vcm+0.3}
+ {end4+tq} {vcm+0.3} {end4+tq+1n} {vcm-0.14})
rip vip_src vinp 500
vin vin_src 0 pwl(0 {vcm}
+ {t0+3.5*tper+tq} {vcm} {t0+3.5*tper+tq+1n} {vcm+0.3}
+ {end1+tq} {vcm+0.3} {end1+tq+1n} {vcm+0.11}
+ {end2+tq} {vcm+0.11} {end2+tq+1n} {vcm-0.14}
+ {end3+tq} {vcm-0.14} {end3+tq+1n} {vcm-0.3}
+ {end4+tq} {vcm-0.3} {end4+tq+1n} {vcm+0.14})
rin vin_src vinn 500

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
save v(x1p) v(x1n) v(vsupply) v(vrp_src) v(vrn_src) v(p2) v(q) v(x2p) v(x2n)
tran 2n 14.96u 0 10n uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata psrr.txt v(x1p) v(x1n) v(vsupply) v(vrp_src) v(vrn_src) v(p2) v(q) v(x2p) v(x2n)
.endc
.end
