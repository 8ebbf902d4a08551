* mod_dc: whole modulator from a supply ramp with a dc input
.include ../cells/modulator.spice

.param din=0.3 vdd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3 fclk=2.56e6
.param tper={1/fclk} tstart=2u ncycles=320

* reltol of 1e-3, or trtol above 7, stopped on "timestep too small" at phase edges, and a raised charge
* tolerance let the comparator latch flip between time points; 3e-4 is the loosest setting that ran through
.option method=gear reltol=3e-4 abstol=1e-10 vntol=1e-5

* supply, ramped from zero
vsup vsupply 0 pwl(0 0 1u {vdd})
rsup vsupply vdd 1
* decoupling of the analog rail: without it the comparator's output latch, resolving on the supply ramp,
* stopped the run at ss_cold with "timestep too small" at vdd
cdecap vdd vss 100p
vgnd vss 0 0

* references and common mode through their source resistances
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 50
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 50
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 50

* differential dc input of din times full scale
vip vip_src 0 {vcm + din*(vrefp - vrefn)/2}
rip vip_src vinp 500
vin vin_src 0 {vcm - din*(vrefp - vrefn)/2}
rin vin_src vinn 500

* bench current, ramped with the supply
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* clock through 50 ohm with 1 ns edges, first rising edge at tstart
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tper/2 - 1n} {tper})
rclk clk_src clk 50

xdut vdd vss vinp vinn vrefp vrefn vcm clk iref dout modulator

* next stage
xload_p dout_b dout vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_n dout_b dout vss vss sg13_lv_nmos w=0.5u l=0.13u

.control
* only what the post-processing reads is kept, which takes the run from 1.8 GB to about 0.2 GB
save v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdd) vsup#branch vrp#branch vrn#branch vcm#branch vip#branch vin#branch vclk#branch v(vrp_src) v(vrn_src) v(vcm_src) v(vip_src) v(vin_src) v(clk_src) v(vsupply)
tran 1n 127u 0 5n uic
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata mod_dc.txt v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdd) i(vsup) i(vrp) i(vrn) i(vcm) i(vip) i(vin) i(vclk) v(vrp_src) v(vrn_src) v(vcm_src) v(vip_src) v(vin_src) v(clk_src) v(vsupply)
.endc
.end
