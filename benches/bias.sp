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

* bias.py adds the cascode probes here, from the devices it finds in the netlist
.endc
.end
