.subckt comp vdd vss inp inn clk q qb
.ends comp
