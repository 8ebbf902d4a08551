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
