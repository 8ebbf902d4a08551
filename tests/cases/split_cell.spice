.subckt amp vdd vss inp inn out
xm1 d1 inp tail vss sg13_lv_nmos w=10u l=1u
xm2 out inn tail vss sg13_lv_nmos w=10u l=1u
xm3 d1 d1 vdd vdd sg13_lv_pmos w=4u l=1u
xm4 out d1 vdd vdd sg13_lv_pmos w=4u l=1u
xm5 tail inp vss vss sg13_lv_nmos w=2u l=2u
.ends amp
