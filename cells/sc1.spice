* integrator 1 capacitors, bottom-plate switches and one-bit dac
.subckt sc1 vdd vss vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn q qb p1 p1b p1d p1db p2 p2b p2d p2db

* sampling capacitors, p side
xcsp1 topp bottomp cap_cmim w=18.26u l=18.26u
xcsp2 topp bottomp cap_cmim w=18.26u l=18.26u
xcsp3 topp bottomp cap_cmim w=18.26u l=18.26u
xcsp4 topp bottomp cap_cmim w=18.26u l=18.26u
xcsp5 topp bottomp cap_cmim w=18.26u l=18.26u
xcsp6 topp bottomp cap_cmim w=18.26u l=18.26u
xcsp7 topp bottomp cap_cmim w=18.26u l=18.26u
xcsp8 topp bottomp cap_cmim w=18.26u l=18.26u

* sampling capacitors, n side
xcsn1 topn bottomn cap_cmim w=18.26u l=18.26u
xcsn2 topn bottomn cap_cmim w=18.26u l=18.26u
xcsn3 topn bottomn cap_cmim w=18.26u l=18.26u
xcsn4 topn bottomn cap_cmim w=18.26u l=18.26u
xcsn5 topn bottomn cap_cmim w=18.26u l=18.26u
xcsn6 topn bottomn cap_cmim w=18.26u l=18.26u
xcsn7 topn bottomn cap_cmim w=18.26u l=18.26u
xcsn8 topn bottomn cap_cmim w=18.26u l=18.26u

* integrating capacitors, p side
xcip1 sump outp cap_cmim w=18.26u l=18.26u
xcip2 sump outp cap_cmim w=18.26u l=18.26u
xcip3 sump outp cap_cmim w=18.26u l=18.26u
xcip4 sump outp cap_cmim w=18.26u l=18.26u
xcip5 sump outp cap_cmim w=18.26u l=18.26u
xcip6 sump outp cap_cmim w=18.26u l=18.26u
xcip7 sump outp cap_cmim w=18.26u l=18.26u
xcip8 sump outp cap_cmim w=18.26u l=18.26u
xcip9 sump outp cap_cmim w=18.26u l=18.26u
xcip10 sump outp cap_cmim w=18.26u l=18.26u
xcip11 sump outp cap_cmim w=18.26u l=18.26u
xcip12 sump outp cap_cmim w=18.26u l=18.26u
xcip13 sump outp cap_cmim w=18.26u l=18.26u
xcip14 sump outp cap_cmim w=18.26u l=18.26u
xcip15 sump outp cap_cmim w=18.26u l=18.26u
xcip16 sump outp cap_cmim w=18.26u l=18.26u
xcip17 sump outp cap_cmim w=18.26u l=18.26u
xcip18 sump outp cap_cmim w=18.26u l=18.26u
xcip19 sump outp cap_cmim w=18.26u l=18.26u
xcip20 sump outp cap_cmim w=18.26u l=18.26u
xcip21 sump outp cap_cmim w=18.26u l=18.26u
xcip22 sump outp cap_cmim w=18.26u l=18.26u
xcip23 sump outp cap_cmim w=18.26u l=18.26u
xcip24 sump outp cap_cmim w=18.26u l=18.26u
xcip25 sump outp cap_cmim w=18.26u l=18.26u
xcip26 sump outp cap_cmim w=18.26u l=18.26u
xcip27 sump outp cap_cmim w=18.26u l=18.26u
xcip28 sump outp cap_cmim w=18.26u l=18.26u
xcip29 sump outp cap_cmim w=18.26u l=18.26u
xcip30 sump outp cap_cmim w=18.26u l=18.26u
xcip31 sump outp cap_cmim w=18.26u l=18.26u
xcip32 sump outp cap_cmim w=18.26u l=18.26u

* integrating capacitors, n side
xcin1 sumn outn cap_cmim w=18.26u l=18.26u
xcin2 sumn outn cap_cmim w=18.26u l=18.26u
xcin3 sumn outn cap_cmim w=18.26u l=18.26u
xcin4 sumn outn cap_cmim w=18.26u l=18.26u
xcin5 sumn outn cap_cmim w=18.26u l=18.26u
xcin6 sumn outn cap_cmim w=18.26u l=18.26u
xcin7 sumn outn cap_cmim w=18.26u l=18.26u
xcin8 sumn outn cap_cmim w=18.26u l=18.26u
xcin9 sumn outn cap_cmim w=18.26u l=18.26u
xcin10 sumn outn cap_cmim w=18.26u l=18.26u
xcin11 sumn outn cap_cmim w=18.26u l=18.26u
xcin12 sumn outn cap_cmim w=18.26u l=18.26u
xcin13 sumn outn cap_cmim w=18.26u l=18.26u
xcin14 sumn outn cap_cmim w=18.26u l=18.26u
xcin15 sumn outn cap_cmim w=18.26u l=18.26u
xcin16 sumn outn cap_cmim w=18.26u l=18.26u
xcin17 sumn outn cap_cmim w=18.26u l=18.26u
xcin18 sumn outn cap_cmim w=18.26u l=18.26u
xcin19 sumn outn cap_cmim w=18.26u l=18.26u
xcin20 sumn outn cap_cmim w=18.26u l=18.26u
xcin21 sumn outn cap_cmim w=18.26u l=18.26u
xcin22 sumn outn cap_cmim w=18.26u l=18.26u
xcin23 sumn outn cap_cmim w=18.26u l=18.26u
xcin24 sumn outn cap_cmim w=18.26u l=18.26u
xcin25 sumn outn cap_cmim w=18.26u l=18.26u
xcin26 sumn outn cap_cmim w=18.26u l=18.26u
xcin27 sumn outn cap_cmim w=18.26u l=18.26u
xcin28 sumn outn cap_cmim w=18.26u l=18.26u
xcin29 sumn outn cap_cmim w=18.26u l=18.26u
xcin30 sumn outn cap_cmim w=18.26u l=18.26u
xcin31 sumn outn cap_cmim w=18.26u l=18.26u
xcin32 sumn outn cap_cmim w=18.26u l=18.26u

* signal switches
* l = 0.3 um: the halo raises vth at minimum length, and longer gates cost more area than they save in vth
xsignal_nmos_p bottomp p1d vinp vss sg13_lv_nmos w=20u l=0.3u ng=4
xsignal_pmos_p bottomp p1db vinp vdd sg13_lv_pmos w=40u l=0.3u ng=8
xsignal_nmos_n bottomn p1d vinn vss sg13_lv_nmos w=20u l=0.3u ng=4
xsignal_pmos_n bottomn p1db vinn vdd sg13_lv_pmos w=40u l=0.3u ng=8

* top-plate switches
xtop_vcmi_p topp p1b vcmi vdd sg13_lv_pmos w=40u l=0.13u ng=8
xtop_vcmi_n topn p1b vcmi vdd sg13_lv_pmos w=40u l=0.13u ng=8
xtop_sum_p topp p2b sump vdd sg13_lv_pmos w=40u l=0.13u ng=8
xtop_sum_n topn p2b sumn vdd sg13_lv_pmos w=40u l=0.13u ng=8

* reference switches
xvrefp_p bottomp refp_gate_p vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4
xvrefn_p bottomp refn_gate_p vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2
xvrefp_n bottomn refp_gate_n vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4
xvrefn_n bottomn refn_gate_n vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2

* dac gating
* q changes only in p1, while p2d low holds every reference gate off, so the latch cannot glitch a reference
* onto a plate. the phase input sits next to each output so that the gates follow the phase edge
xnand_p_phase_pmos refp_gate_p p2d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xnand_p_q_pmos refp_gate_p q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xnand_p_phase_nmos refp_gate_p p2d nand_stack_p vss sg13_lv_nmos w=2u l=0.13u ng=2
xnand_p_q_nmos nand_stack_p q vss vss sg13_lv_nmos w=2u l=0.13u ng=2

xnor_p_phase_pmos refn_gate_p p2db nor_stack_p vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnor_p_q_pmos nor_stack_p q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnor_p_phase_nmos refn_gate_p p2db vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xnor_p_q_nmos refn_gate_p q vss vss sg13_lv_nmos w=1u l=0.13u ng=2

xnand_n_phase_pmos refp_gate_n p2d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xnand_n_q_pmos refp_gate_n qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xnand_n_phase_nmos refp_gate_n p2d nand_stack_n vss sg13_lv_nmos w=2u l=0.13u ng=2
xnand_n_q_nmos nand_stack_n qb vss vss sg13_lv_nmos w=2u l=0.13u ng=2

xnor_n_phase_pmos refn_gate_n p2db nor_stack_n vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnor_n_q_pmos nor_stack_n qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnor_n_phase_nmos refn_gate_n p2db vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xnor_n_q_nmos refn_gate_n qb vss vss sg13_lv_nmos w=1u l=0.13u ng=2

* wire load estimates
* the bottom plates carry their share to substrate, about 20 fF for a 4 pF array
cbottomp bottomp vss 20f
cbottomn bottomn vss 20f
ctopp topp vss 8f
ctopn topn vss 8f
crefp_gate_p refp_gate_p vss 2f
crefn_gate_p refn_gate_p vss 2f
crefp_gate_n refp_gate_n vss 2f
crefn_gate_n refn_gate_n vss 2f

.ends sc1
