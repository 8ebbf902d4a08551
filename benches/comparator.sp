* comparator: 1 mV decisions right after full-scale decisions of the opposite sign, and clock-to-output delay
.param vdd=1.2 vcm=0.6 fclk=2.56e6
.param tper={1/fclk} tstart=200n full=0.6 small=1m
.param t1={tstart + 0.75*tper} t2={tstart + 1.75*tper} t3={tstart + 2.75*tper}

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

* supply, ramped from zero so that the set-reset latch starts from no stored state
vsup vsupply 0 pwl(0 0 100n {vdd})
rsup vsupply vdd 1
vgnd vss 0 0

* clock as p1, through 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tper/2 - 1n} {tper})
rclk clk_src clk 50

* differential input, stepped with 5 ns edges in the reset phase: -full, +small, +full, -small
vip vip_src 0 pwl(0 {vcm - full/2} {t1} {vcm - full/2} {t1 + 5n} {vcm + small/2} {t2} {vcm + small/2}
+ {t2 + 5n} {vcm + full/2} {t3} {vcm + full/2} {t3 + 5n} {vcm - small/2})
vin vin_src 0 pwl(0 {vcm + full/2} {t1} {vcm + full/2} {t1 + 5n} {vcm - small/2} {t2} {vcm - small/2}
+ {t2 + 5n} {vcm - full/2} {t3} {vcm - full/2} {t3 + 5n} {vcm + small/2})

* OTA2 output as the source: 1 kOhm, with 0.5 pF of cmim standing for Ci2 and the CMFB sense capacitors
rip vip_src inp 1k
rin vin_src inn 1k
xcsource_p inp vss cap_cmim w=18.26u l=18.26u
xcsource_n inn vss cap_cmim w=18.26u l=18.26u
xwire_p inp vss cparasitic c=10f
xwire_n inn vss cparasitic c=10f

xdut vdd vss inp inn clk q qb comparator

* next stage: the dac gates of sc1 and sc2 on q and qb, their wiring, and the bench inverter on dout
.include decision_loads.inc
xwire_q q vss cparasitic c=15f
xwire_qb qb vss cparasitic c=15f
xload_p q_b q vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_n q_b q vss vss sg13_lv_nmos w=0.5u l=0.13u

.control
tran 10p 1.8u 0 0.1n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata comparator.txt v(clk) v(q) v(qb) v(vdd)
.endc
.end
