* integrator 2 capacitors, bottom-plate switches and one-bit dac
.subckt sc2 vdd vss vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn q qb p1 p1b p1d p1db p2 p2b p2d p2db

* x1 sampling capacitors
xcsxp1 topp bottomxp cap_cmim w=12.91u l=12.91u
xcsxp2 topp bottomxp cap_cmim w=12.91u l=12.91u
xcsxn1 topn bottomxn cap_cmim w=12.91u l=12.91u
xcsxn2 topn bottomxn cap_cmim w=12.91u l=12.91u

* dac capacitors
xcsdp topp bottomdp cap_cmim w=12.91u l=12.91u
xcsdn topn bottomdn cap_cmim w=12.91u l=12.91u

* integrating capacitors
xcip1 sump outp cap_cmim w=12.91u l=12.91u
xcip2 sump outp cap_cmim w=12.91u l=12.91u
xcip3 sump outp cap_cmim w=12.91u l=12.91u
xcip4 sump outp cap_cmim w=12.91u l=12.91u
xcin1 sumn outn cap_cmim w=12.91u l=12.91u
xcin2 sumn outn cap_cmim w=12.91u l=12.91u
xcin3 sumn outn cap_cmim w=12.91u l=12.91u
xcin4 sumn outn cap_cmim w=12.91u l=12.91u

* x1 switches
* l = 0.3 um: the halo raises vth at minimum length, and longer gates cost more area than they save in vth
xsignal_nmos_p bottomxp p1d vinp vss sg13_lv_nmos w=6u l=0.3u
xsignal_pmos_p bottomxp p1db vinp vdd sg13_lv_pmos w=12u l=0.3u ng=2
xsignal_nmos_n bottomxn p1d vinn vss sg13_lv_nmos w=6u l=0.3u
xsignal_pmos_n bottomxn p1db vinn vdd sg13_lv_pmos w=12u l=0.3u ng=2

* x1 capacitor refresh at vcm
xvcmx_nmos_p bottomxp p2d vcm vss sg13_lv_nmos w=6u l=0.3u
xvcmx_pmos_p bottomxp p2db vcm vdd sg13_lv_pmos w=12u l=0.3u ng=2
xvcmx_nmos_n bottomxn p2d vcm vss sg13_lv_nmos w=6u l=0.3u
xvcmx_pmos_n bottomxn p2db vcm vdd sg13_lv_pmos w=12u l=0.3u ng=2

* dac capacitor refresh at vcm
xvcmd_nmos_p bottomdp p1d vcm vss sg13_lv_nmos w=6u l=0.3u
xvcmd_pmos_p bottomdp p1db vcm vdd sg13_lv_pmos w=12u l=0.3u ng=2
xvcmd_nmos_n bottomdn p1d vcm vss sg13_lv_nmos w=6u l=0.3u
xvcmd_pmos_n bottomdn p1db vcm vdd sg13_lv_pmos w=12u l=0.3u ng=2

* top-plate switches, shared by the x1 and dac capacitors
xtop_vcmi_p topp p1b vcmi vdd sg13_lv_pmos w=10u l=0.13u ng=2
xtop_vcmi_n topn p1b vcmi vdd sg13_lv_pmos w=10u l=0.13u ng=2
xtop_sum_p topp p2b sump vdd sg13_lv_pmos w=10u l=0.13u ng=2
xtop_sum_n topn p2b sumn vdd sg13_lv_pmos w=10u l=0.13u ng=2

* reference switches
xvrefp_p bottomdp refp_gate_p vrefp vdd sg13_lv_pmos w=3u l=0.13u
xvrefn_p bottomdp refn_gate_p vrefn vss sg13_lv_nmos w=2u l=0.13u
xvrefp_n bottomdn refp_gate_n vrefp vdd sg13_lv_pmos w=3u l=0.13u
xvrefn_n bottomdn refn_gate_n vrefn vss sg13_lv_nmos w=2u l=0.13u

* dac gating
* q changes only in p1, while p2d low holds every reference gate off, so the latch cannot glitch a reference
* onto a plate. the phase input sits next to each output so that the gates follow the phase edge
xnand_p_phase_pmos refp_gate_p p2d vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnand_p_q_pmos refp_gate_p q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnand_p_phase_nmos refp_gate_p p2d nand_stack_p vss sg13_lv_nmos w=0.5u l=0.13u
xnand_p_q_nmos nand_stack_p q vss vss sg13_lv_nmos w=0.5u l=0.13u

xnor_p_phase_pmos refn_gate_p p2db nor_stack_p vdd sg13_lv_pmos w=1u l=0.13u
xnor_p_q_pmos nor_stack_p q vdd vdd sg13_lv_pmos w=1u l=0.13u
xnor_p_phase_nmos refn_gate_p p2db vss vss sg13_lv_nmos w=0.5u l=0.13u
xnor_p_q_nmos refn_gate_p q vss vss sg13_lv_nmos w=0.5u l=0.13u

xnand_n_phase_pmos refp_gate_n p2d vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnand_n_q_pmos refp_gate_n qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnand_n_phase_nmos refp_gate_n p2d nand_stack_n vss sg13_lv_nmos w=0.5u l=0.13u
xnand_n_q_nmos nand_stack_n qb vss vss sg13_lv_nmos w=0.5u l=0.13u

xnor_n_phase_pmos refn_gate_n p2db nor_stack_n vdd sg13_lv_pmos w=1u l=0.13u
xnor_n_q_pmos nor_stack_n qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnor_n_phase_nmos refn_gate_n p2db vss vss sg13_lv_nmos w=0.5u l=0.13u
xnor_n_q_nmos refn_gate_n qb vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire load estimates
cbottomxp bottomxp vss 3f
cbottomxn bottomxn vss 3f
cbottomdp bottomdp vss 3f
cbottomdn bottomdn vss 3f
ctopp topp vss 3f
ctopn topn vss 3f
crefp_gate_p refp_gate_p vss 1f
crefn_gate_p refn_gate_p vss 1f
crefp_gate_n refp_gate_n vss 1f
crefn_gate_n refn_gate_n vss 1f

.ends sc2
