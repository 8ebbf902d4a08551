* top: a deck of the datasheet's source test
.include top_inner.inc
xcomp vdd vss inp inn clk q qb comp
.end
