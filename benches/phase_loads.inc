* gates on the clock phases, written by benches/gate_loads.py from the cells

* p1
xp1_ota1_sa1n sw p1 sw vss sg13_lv_nmos w=1u l=1u ng=2
xp1_ota1_sa2n sw p1 sw vss sg13_lv_nmos w=1u l=1u ng=2
xp1_ota1_sa3n sw p1 sw vss sg13_lv_nmos w=1u l=1u ng=2
xp1_ota1_sb4n sw p1 sw vss sg13_lv_nmos w=1u l=1u ng=2
xp1_ota1_sb5n sw p1 sw vss sg13_lv_nmos w=1u l=1u ng=2
xp1_ota1_sb6n sw p1 sw vss sg13_lv_nmos w=1u l=1u ng=2
xp1_ota2_sa1n sw p1 sw vss sg13_lv_nmos w=0.5u l=1u
xp1_ota2_sa2n sw p1 sw vss sg13_lv_nmos w=0.5u l=1u
xp1_ota2_sa3n sw p1 sw vss sg13_lv_nmos w=0.5u l=1u
xp1_ota2_sb4n sw p1 sw vss sg13_lv_nmos w=0.5u l=1u
xp1_ota2_sb5n sw p1 sw vss sg13_lv_nmos w=0.5u l=1u
xp1_ota2_sb6n sw p1 sw vss sg13_lv_nmos w=0.5u l=1u
xp1_comparator_tail sw p1 sw vss sg13_lv_nmos w=2u l=0.13u ng=2
xp1_comparator_resetlp sw p1 sw vdd sg13_lv_pmos w=0.5u l=0.13u
xp1_comparator_resetln sw p1 sw vdd sg13_lv_pmos w=0.5u l=0.13u
xp1_comparator_resetdp sw p1 sw vdd sg13_lv_pmos w=0.5u l=0.13u
xp1_comparator_resetdn sw p1 sw vdd sg13_lv_pmos w=0.5u l=0.13u

* p1b
xp1b_sc1_top_vcmi_p top p1b top vdd sg13_lv_pmos w=40u l=0.13u ng=8
xp1b_sc1_top_vcmi_n top p1b top vdd sg13_lv_pmos w=40u l=0.13u ng=8
xp1b_sc2_top_vcmi_p top p1b top vdd sg13_lv_pmos w=10u l=0.13u ng=2
xp1b_sc2_top_vcmi_n top p1b top vdd sg13_lv_pmos w=10u l=0.13u ng=2
xp1b_ota1_sa1p sw p1b sw vdd sg13_lv_pmos w=1u l=1u ng=2
xp1b_ota1_sa2p sw p1b sw vdd sg13_lv_pmos w=1u l=1u ng=2
xp1b_ota1_sa3p sw p1b sw vdd sg13_lv_pmos w=1u l=1u ng=2
xp1b_ota1_sb4p sw p1b sw vdd sg13_lv_pmos w=1u l=1u ng=2
xp1b_ota1_sb5p sw p1b sw vdd sg13_lv_pmos w=1u l=1u ng=2
xp1b_ota1_sb6p sw p1b sw vdd sg13_lv_pmos w=1u l=1u ng=2
xp1b_ota2_sa1p sw p1b sw vdd sg13_lv_pmos w=0.5u l=1u
xp1b_ota2_sa2p sw p1b sw vdd sg13_lv_pmos w=0.5u l=1u
xp1b_ota2_sa3p sw p1b sw vdd sg13_lv_pmos w=0.5u l=1u
xp1b_ota2_sb4p sw p1b sw vdd sg13_lv_pmos w=0.5u l=1u
xp1b_ota2_sb5p sw p1b sw vdd sg13_lv_pmos w=0.5u l=1u
xp1b_ota2_sb6p sw p1b sw vdd sg13_lv_pmos w=0.5u l=1u

* p1d
xp1d_sc1_signal_nmos_p sw p1d sw vss sg13_lv_nmos w=20u l=0.3u ng=4
xp1d_sc1_signal_nmos_n sw p1d sw vss sg13_lv_nmos w=20u l=0.3u ng=4
xp1d_sc2_signal_nmos_p sw p1d sw vss sg13_lv_nmos w=6u l=0.3u
xp1d_sc2_signal_nmos_n sw p1d sw vss sg13_lv_nmos w=6u l=0.3u
xp1d_sc2_vcmd_nmos_p sw p1d sw vss sg13_lv_nmos w=6u l=0.3u
xp1d_sc2_vcmd_nmos_n sw p1d sw vss sg13_lv_nmos w=6u l=0.3u

* p1db
xp1db_sc1_signal_pmos_p sw p1db sw vdd sg13_lv_pmos w=40u l=0.3u ng=8
xp1db_sc1_signal_pmos_n sw p1db sw vdd sg13_lv_pmos w=40u l=0.3u ng=8
xp1db_sc2_signal_pmos_p sw p1db sw vdd sg13_lv_pmos w=12u l=0.3u ng=2
xp1db_sc2_signal_pmos_n sw p1db sw vdd sg13_lv_pmos w=12u l=0.3u ng=2
xp1db_sc2_vcmd_pmos_p sw p1db sw vdd sg13_lv_pmos w=12u l=0.3u ng=2
xp1db_sc2_vcmd_pmos_n sw p1db sw vdd sg13_lv_pmos w=12u l=0.3u ng=2

* p2
xp2_ota1_sa4n sw p2 sw vss sg13_lv_nmos w=1u l=1u ng=2
xp2_ota1_sa5n sw p2 sw vss sg13_lv_nmos w=1u l=1u ng=2
xp2_ota1_sa6n sw p2 sw vss sg13_lv_nmos w=1u l=1u ng=2
xp2_ota1_sb1n sw p2 sw vss sg13_lv_nmos w=1u l=1u ng=2
xp2_ota1_sb2n sw p2 sw vss sg13_lv_nmos w=1u l=1u ng=2
xp2_ota1_sb3n sw p2 sw vss sg13_lv_nmos w=1u l=1u ng=2
xp2_ota2_sa4n sw p2 sw vss sg13_lv_nmos w=0.5u l=1u
xp2_ota2_sa5n sw p2 sw vss sg13_lv_nmos w=0.5u l=1u
xp2_ota2_sa6n sw p2 sw vss sg13_lv_nmos w=0.5u l=1u
xp2_ota2_sb1n sw p2 sw vss sg13_lv_nmos w=0.5u l=1u
xp2_ota2_sb2n sw p2 sw vss sg13_lv_nmos w=0.5u l=1u
xp2_ota2_sb3n sw p2 sw vss sg13_lv_nmos w=0.5u l=1u

* p2b
xp2b_sc1_top_sum_p top p2b top vdd sg13_lv_pmos w=40u l=0.13u ng=8
xp2b_sc1_top_sum_n top p2b top vdd sg13_lv_pmos w=40u l=0.13u ng=8
xp2b_sc2_top_sum_p top p2b top vdd sg13_lv_pmos w=10u l=0.13u ng=2
xp2b_sc2_top_sum_n top p2b top vdd sg13_lv_pmos w=10u l=0.13u ng=2
xp2b_ota1_sa4p sw p2b sw vdd sg13_lv_pmos w=1u l=1u ng=2
xp2b_ota1_sa5p sw p2b sw vdd sg13_lv_pmos w=1u l=1u ng=2
xp2b_ota1_sa6p sw p2b sw vdd sg13_lv_pmos w=1u l=1u ng=2
xp2b_ota1_sb1p sw p2b sw vdd sg13_lv_pmos w=1u l=1u ng=2
xp2b_ota1_sb2p sw p2b sw vdd sg13_lv_pmos w=1u l=1u ng=2
xp2b_ota1_sb3p sw p2b sw vdd sg13_lv_pmos w=1u l=1u ng=2
xp2b_ota2_sa4p sw p2b sw vdd sg13_lv_pmos w=0.5u l=1u
xp2b_ota2_sa5p sw p2b sw vdd sg13_lv_pmos w=0.5u l=1u
xp2b_ota2_sa6p sw p2b sw vdd sg13_lv_pmos w=0.5u l=1u
xp2b_ota2_sb1p sw p2b sw vdd sg13_lv_pmos w=0.5u l=1u
xp2b_ota2_sb2p sw p2b sw vdd sg13_lv_pmos w=0.5u l=1u
xp2b_ota2_sb3p sw p2b sw vdd sg13_lv_pmos w=0.5u l=1u

* p2d
xp2d_sc1_nand_p_phase_pmos sw p2d sw vdd sg13_lv_pmos w=2u l=0.13u ng=2
xp2d_sc1_nand_p_phase_nmos sw p2d sw vss sg13_lv_nmos w=2u l=0.13u ng=2
xp2d_sc1_nand_n_phase_pmos sw p2d sw vdd sg13_lv_pmos w=2u l=0.13u ng=2
xp2d_sc1_nand_n_phase_nmos sw p2d sw vss sg13_lv_nmos w=2u l=0.13u ng=2
xp2d_sc2_vcmx_nmos_p sw p2d sw vss sg13_lv_nmos w=6u l=0.3u
xp2d_sc2_vcmx_nmos_n sw p2d sw vss sg13_lv_nmos w=6u l=0.3u
xp2d_sc2_nand_p_phase_pmos sw p2d sw vdd sg13_lv_pmos w=0.5u l=0.13u
xp2d_sc2_nand_p_phase_nmos sw p2d sw vss sg13_lv_nmos w=0.5u l=0.13u
xp2d_sc2_nand_n_phase_pmos sw p2d sw vdd sg13_lv_pmos w=0.5u l=0.13u
xp2d_sc2_nand_n_phase_nmos sw p2d sw vss sg13_lv_nmos w=0.5u l=0.13u

* p2db
xp2db_sc1_nor_p_phase_pmos sw p2db sw vdd sg13_lv_pmos w=4u l=0.13u ng=2
xp2db_sc1_nor_p_phase_nmos sw p2db sw vss sg13_lv_nmos w=1u l=0.13u ng=2
xp2db_sc1_nor_n_phase_pmos sw p2db sw vdd sg13_lv_pmos w=4u l=0.13u ng=2
xp2db_sc1_nor_n_phase_nmos sw p2db sw vss sg13_lv_nmos w=1u l=0.13u ng=2
xp2db_sc2_vcmx_pmos_p sw p2db sw vdd sg13_lv_pmos w=12u l=0.3u ng=2
xp2db_sc2_vcmx_pmos_n sw p2db sw vdd sg13_lv_pmos w=12u l=0.3u ng=2
xp2db_sc2_nor_p_phase_pmos sw p2db sw vdd sg13_lv_pmos w=1u l=0.13u
xp2db_sc2_nor_p_phase_nmos sw p2db sw vss sg13_lv_nmos w=0.5u l=0.13u
xp2db_sc2_nor_n_phase_pmos sw p2db sw vdd sg13_lv_pmos w=1u l=0.13u
xp2db_sc2_nor_n_phase_nmos sw p2db sw vss sg13_lv_nmos w=0.5u l=0.13u
