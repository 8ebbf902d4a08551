* clockgen: non-overlap gaps and phase order with the switch loads
.param vdd=1.2 fclk=2.56e6
.param tper={1/fclk} tstart=20n

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-6

* supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vgnd vss 0 0

* clock through 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tper/2 - 1n} {tper})
rclk clk_src clk 50

xdut vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen

* switch loads, every gate on each phase line with its channel at the level it passes (top-plate
* switches at vcmi)
vsw sw_src 0 0.6
rsw sw_src sw 50
vtop top_src 0 0.7
rtop top_src top 50
.include phase_loads.inc

.control
tran 10p 1.55u 0 0.1n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clockgen.txt v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(vsup)
.endc
.end
