* the amplifier, one level down
xamp vdd vss inp inn outp
+ outn amp
xcap outp vss cap_cmim w=10u l=10u
