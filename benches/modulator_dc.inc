* trapezoidal at reltol 5e-4 runs through only with the time-step guide below. without it every setting
* looser than gear at 3e-4 stopped with "timestep too small" at a phase edge
* the long run also sets xmu below one half, which damps the trapezoidal rule. with OTA1's wide drivers two
* long runs stopped without it, on the supply ramp at ff_cold and at 3.58 us at ss_cold
.option method=trap reltol=5e-4 abstol=1e-10 vntol=1e-5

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

* time-step guide
* a step that jumps the p1 driver chain as it switches diverges, because the kit's device model has no
* voltage limiting and ngspice retries from the diverged iterate. three bench-only pulse sources put their
* corners, which are breakpoints, at six evenly spaced times from 0.3 ns before the chain starts (p1shift
* through mid-supply) to 0.3 ns past mid-swing of p1, at both edges, so that no step there is longer than about
* 0.1 ns. p1 rises 9.5 ns (ff_cold) to 20.2 ns (ss_hot) after the clock edge, so a short first run at the
* gear setting measures the chain's times in the second clock cycle before the long run
vguide1 guide1 0 pulse(0 1 0 0.1n 0.1n 1n 1)
rguide1 guide1 0 1meg
vguide2 guide2 0 pulse(0 1 0 0.1n 0.1n 1n 1)
rguide2 guide2 0 1meg
vguide3 guide3 0 pulse(0 1 0 0.1n 0.1n 1n 1)
rguide3 guide3 0 1meg

.control
option method=gear reltol=3e-4
save v(vdd) v(xdut.p1) v(xdut.xclock.p1shift)
let clock = @vclk[pulse]
let period = clock[6]
let edge = clock[2] + period
let until = edge + 0.7 * period
tran 1n $&until 0 5n uic
meas tran level find v(vdd) at=$&edge
let half = level / 2
meas tran p1_rise when v(xdut.p1)=$&half rise=1 td=$&edge
meas tran p1_fall when v(xdut.p1)=$&half fall=1 td=$&edge
meas tran chain_rise when v(xdut.xclock.p1shift)=$&half fall=1 td=$&edge
meas tran chain_fall when v(xdut.xclock.p1shift)=$&half rise=1 td=$&edge
let margin = 0.3e-9
let rise_start = clock[2] + chain_rise - margin - edge
let rise_step = (p1_rise - chain_rise + 2 * margin) / 5
let fall_start = clock[2] + chain_fall - margin - edge
let fall_step = (p1_fall - chain_fall + 2 * margin) / 5
let start = rise_start
let width = fall_start - rise_start - rise_step
alter @vguide1[pulse] = [ 0 1 $&start $&rise_step $&fall_step $&width $&period ]
let start = rise_start + 2 * rise_step
let width = fall_start + 2 * fall_step - start - rise_step
alter @vguide2[pulse] = [ 0 1 $&start $&rise_step $&fall_step $&width $&period ]
let start = rise_start + 4 * rise_step
let width = fall_start + 4 * fall_step - start - rise_step
alter @vguide3[pulse] = [ 0 1 $&start $&rise_step $&fall_step $&width $&period ]
let rise_ns = (p1_rise - edge) * 1e9
let fall_ns = (p1_fall - edge - period / 2) * 1e9
echo guide: p1 rises $&rise_ns ns after the rising clock edge and falls $&fall_ns ns after the falling one
delete all
destroy all
option method=trap reltol=5e-4 xmu=0.45
.endc
