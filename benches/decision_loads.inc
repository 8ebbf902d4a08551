* gates on q and qb, written by benches/gate_loads.py from the cells

* q
xq_sc1_nand_p_q_pmos vdd q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xq_sc1_nand_p_q_nmos vss q vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xq_sc1_nor_p_q_pmos vdd q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xq_sc1_nor_p_q_nmos vss q vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xq_sc2_nand_p_q_pmos vdd q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xq_sc2_nand_p_q_nmos vss q vss vss sg13_lv_nmos w=0.5u l=0.13u
xq_sc2_nor_p_q_pmos vdd q vdd vdd sg13_lv_pmos w=1u l=0.13u
xq_sc2_nor_p_q_nmos vss q vss vss sg13_lv_nmos w=0.5u l=0.13u

* qb
xqb_sc1_nand_n_q_pmos vdd qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xqb_sc1_nand_n_q_nmos vss qb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xqb_sc1_nor_n_q_pmos vdd qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xqb_sc1_nor_n_q_nmos vss qb vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xqb_sc2_nand_n_q_pmos vdd qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xqb_sc2_nand_n_q_nmos vss qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xqb_sc2_nor_n_q_pmos vdd qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xqb_sc2_nor_n_q_nmos vss qb vss vss sg13_lv_nmos w=0.5u l=0.13u
