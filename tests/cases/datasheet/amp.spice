.subckt amp vdd vss inp inn outp outn
.ends amp
