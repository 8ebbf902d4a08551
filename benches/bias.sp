* bias: branch currents, vcmi and the headroom of the cascodes it biases, both integrators held in p1
.include held.inc

.control
op

* branch currents
let current_ref = @n.xbias.xref.nsg13_lv_nmos[ids]
let current_pbias = @n.xbias.xpbias.nsg13_lv_pmos[ids]
let current_pcas = @n.xbias.xpcas.nsg13_lv_pmos[ids]
let current_nbias2 = @n.xbias.xnb2_src.nsg13_lv_pmos[ids]
echo "current ref $&current_ref" > bias.txt
echo "current pbias $&current_pbias" >> bias.txt
echo "current pcas $&current_pcas" >> bias.txt
echo "current nbias2 $&current_nbias2" >> bias.txt

let level_vcmi = v(vcmi)
echo "level vcmi $&level_vcmi" >> bias.txt

* cascodes on pcas, and the bias block's own
* psp reports vds and vdss of a pmos with the nmos sign
let vds_ota1_cas_p = @n.xota1.xcas_p.nsg13_lv_pmos[vds]
let vdss_ota1_cas_p = @n.xota1.xcas_p.nsg13_lv_pmos[vdss]
echo "cascode xota1.xcas_p $&vds_ota1_cas_p $&vdss_ota1_cas_p" >> bias.txt
let vds_ota1_cas_n = @n.xota1.xcas_n.nsg13_lv_pmos[vds]
let vdss_ota1_cas_n = @n.xota1.xcas_n.nsg13_lv_pmos[vdss]
echo "cascode xota1.xcas_n $&vds_ota1_cas_n $&vdss_ota1_cas_n" >> bias.txt
let vds_ota2_cas_p = @n.xota2.xcas_p.nsg13_lv_pmos[vds]
let vdss_ota2_cas_p = @n.xota2.xcas_p.nsg13_lv_pmos[vdss]
echo "cascode xota2.xcas_p $&vds_ota2_cas_p $&vdss_ota2_cas_p" >> bias.txt
let vds_ota2_cas_n = @n.xota2.xcas_n.nsg13_lv_pmos[vds]
let vdss_ota2_cas_n = @n.xota2.xcas_n.nsg13_lv_pmos[vdss]
echo "cascode xota2.xcas_n $&vds_ota2_cas_n $&vdss_ota2_cas_n" >> bias.txt
let vds_bias_ref_cas = @n.xbias.xref_cas.nsg13_lv_nmos[vds]
let vdss_bias_ref_cas = @n.xbias.xref_cas.nsg13_lv_nmos[vdss]
echo "cascode xbias.xref_cas $&vds_bias_ref_cas $&vdss_bias_ref_cas" >> bias.txt
let vds_bias_pbias_cas = @n.xbias.xpbias_cas.nsg13_lv_nmos[vds]
let vdss_bias_pbias_cas = @n.xbias.xpbias_cas.nsg13_lv_nmos[vdss]
echo "cascode xbias.xpbias_cas $&vds_bias_pbias_cas $&vdss_bias_pbias_cas" >> bias.txt
let vds_bias_nbias2_cas = @n.xbias.xnbias2_cas.nsg13_lv_nmos[vds]
let vdss_bias_nbias2_cas = @n.xbias.xnbias2_cas.nsg13_lv_nmos[vdss]
echo "cascode xbias.xnbias2_cas $&vds_bias_nbias2_cas $&vdss_bias_nbias2_cas" >> bias.txt
.endc
.end
