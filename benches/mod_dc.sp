* mod_dc: whole modulator from a supply ramp with a dc input
.include ../cells/modulator.spice

.param din=0.3 vdd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3 fclk=2.56e6
.param tper={1/fclk} tstart=2u

.include modulator_dc.inc

.control
* only what the post-processing reads is kept, which takes the run from 1.8 GB to about 0.2 GB
save v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdd) vsup#branch vrp#branch vrn#branch vcm#branch vip#branch vin#branch vclk#branch v(vrp_src) v(vrn_src) v(vcm_src) v(vip_src) v(vin_src) v(clk_src) v(vsupply)
* progress: the run pauses every 8000 time points to print the simulated time, which make run shows
let points = 8000
while points < 400000
  stop after $&points
  let points = points + 8000
end
tran 1n 111.375u 0 5n uic
let pauses = 0
let now = time[length(time) - 1]
while now < 111.37e-6 and pauses < 60
  let now_us = now * 1e6
  echo progress: $&now_us of 111.375 us simulated
  resume
  let pauses = pauses + 1
  let now = time[length(time) - 1]
end
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata mod_dc.txt v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdd) i(vsup) i(vrp) i(vrn) i(vcm) i(vip) i(vin) i(vclk) v(vrp_src) v(vrn_src) v(vcm_src) v(vip_src) v(vin_src) v(clk_src) v(vsupply)
.endc
.end
