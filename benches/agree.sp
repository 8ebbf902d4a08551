* agree: whole modulator from a supply ramp at +0.3 of full scale, against the model
.include ../cells/modulator.spice

.param din=0.3
.param tper={1/fclk} tstart=2u

.include modulator_dc.inc

.control
save v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 1n 111.375u 0 5n uic
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata agree.txt v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
