* tiadeltasigma second-order modulator top
.subckt modulator vdd vss vinp vinn vrefp vrefn vcm clk iref dout

xbias vdd vss iref vrefp vcm nbias pcas pbias nbias2 vcmi bias
xclock vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen

* integrator 1
xsc1 vdd vss vinp vinn vrefp vrefn vcm vcmi s1p s1n x1p x1n dout qb p1 p1b p1d p1db p2 p2b p2d p2db sc1
xota1 vdd vss s1n s1p x1p x1n vcm nbias pcas pbias nbias2 p1 p1b p2 p2b ota1

* integrator 2
xsc2 vdd vss x1p x1n vrefp vrefn vcm vcmi s2p s2n x2p x2n dout qb p1 p1b p1d p1db p2 p2b p2d p2db sc2
xota2 vdd vss s2n s2p x2p x2n vcm nbias pcas pbias nbias2 p1 p1b p2 p2b ota2

* quantizer
xcomp vdd vss x2p x2n p1 dout qb comparator

* wire load estimates
xw1 x1p vss cparasitic c=20f
xw2 x1n vss cparasitic c=20f
xw3 x2p vss cparasitic c=10f
xw4 x2n vss cparasitic c=10f
xw5 dout vss cparasitic c=15f
xw6 qb vss cparasitic c=15f
xw7 vcmi vss cparasitic c=20f
xw8 nbias vss cparasitic c=10f
xw9 pbias vss cparasitic c=10f
xw10 pcas vss cparasitic c=10f
xw11 nbias2 vss cparasitic c=10f
.ends modulator
