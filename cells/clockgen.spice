.subckt clockgen vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db

* clock complement
xclockp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xclockn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u

* non-overlap gates
* each gate waits for the other group's delayed phase, taken from its driven line
xselect1p1 p1select clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xselect1p2 p1select p2db vdd vdd sg13_lv_pmos w=1u l=0.13u
xselect1n1 p1select clk select1mid vss sg13_lv_nmos w=1u l=0.13u
xselect1n2 select1mid p2db vss vss sg13_lv_nmos w=1u l=0.13u
xselect2p1 p2select clkb vdd vdd sg13_lv_pmos w=1u l=0.13u
xselect2p2 p2select p1db vdd vdd sg13_lv_pmos w=1u l=0.13u
xselect2n1 p2select clkb select2mid vss sg13_lv_nmos w=1u l=0.13u
xselect2n2 select2mid p1db vss vss sg13_lv_nmos w=1u l=0.13u

* gap delay
* long-channel stages of 1.3 ns (ff_cold) to 2.8 ns (ss_hot) each
xshift1p1 p1shift1 p1select vdd vdd sg13_lv_pmos w=1u l=2u
xshift1n1 p1shift1 p1select vss vss sg13_lv_nmos w=0.3u l=2u
xshift1p2 p1shift p1shift1 vdd vdd sg13_lv_pmos w=1u l=2u
xshift1n2 p1shift p1shift1 vss vss sg13_lv_nmos w=0.3u l=2u
xshift2p1 p2shift1 p2select vdd vdd sg13_lv_pmos w=1u l=2u
xshift2n1 p2shift1 p2select vss vss sg13_lv_nmos w=0.3u l=2u
xshift2p2 p2shift p2shift1 vdd vdd sg13_lv_pmos w=1u l=2u
xshift2n2 p2shift p2shift1 vss vss sg13_lv_nmos w=0.3u l=2u

* bottom-plate delay
* l=1.9u gives 2.1 ns at ff_cold and 4.5 ns at ss_hot, so a change of length leaves the 2 to 5 ns window
xlate1p1 p1late1 p1shift vdd vdd sg13_lv_pmos w=1u l=1.9u
xlate1n1 p1late1 p1shift vss vss sg13_lv_nmos w=0.3u l=1.9u
xlate1p2 p1late p1late1 vdd vdd sg13_lv_pmos w=1u l=1.9u
xlate1n2 p1late p1late1 vss vss sg13_lv_nmos w=0.3u l=1.9u
xlate2p1 p2late1 p2shift vdd vdd sg13_lv_pmos w=1u l=1.9u
xlate2n1 p2late1 p2shift vss vss sg13_lv_nmos w=0.3u l=1.9u
xlate2p2 p2late p2late1 vdd vdd sg13_lv_pmos w=1u l=1.9u
xlate2n2 p2late p2late1 vss vss sg13_lv_nmos w=0.3u l=1.9u

* p1 drivers
* the complement path passes an always-on transmission gate in place of one inverter, to align the edges
xp1stage1p p1stage1 p1shift vdd vdd sg13_lv_pmos w=1u l=0.13u
xp1stage1n p1stage1 p1shift vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1stage2p p1stage2 p1stage1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xp1stage2n p1stage2 p1stage1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xp1driverp p1 p1stage2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8
xp1drivern p1 p1stage2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xp1bpassn p1shift vdd p1bpass vss sg13_lv_nmos w=0.5u l=0.13u
xp1bpassp p1shift vss p1bpass vdd sg13_lv_pmos w=1u l=0.13u
xp1bstage2p p1bstage2 p1bpass vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xp1bstage2n p1bstage2 p1bpass vss vss sg13_lv_nmos w=1.5u l=0.13u
xp1bdriverp p1b p1bstage2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8
xp1bdrivern p1b p1bstage2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4

* p1d drivers
xp1dstage1p p1dstage1 p1late vdd vdd sg13_lv_pmos w=1u l=0.13u
xp1dstage1n p1dstage1 p1late vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1dstage2p p1dstage2 p1dstage1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xp1dstage2n p1dstage2 p1dstage1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xp1ddriverp p1d p1dstage2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8
xp1ddrivern p1d p1dstage2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xp1dbpassn p1late vdd p1dbpass vss sg13_lv_nmos w=0.5u l=0.13u
xp1dbpassp p1late vss p1dbpass vdd sg13_lv_pmos w=1u l=0.13u
xp1dbstage2p p1dbstage2 p1dbpass vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xp1dbstage2n p1dbstage2 p1dbpass vss vss sg13_lv_nmos w=1.5u l=0.13u
xp1dbdriverp p1db p1dbstage2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8
xp1dbdrivern p1db p1dbstage2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4

* p2 drivers
xp2stage1p p2stage1 p2shift vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2stage1n p2stage1 p2shift vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2stage2p p2stage2 p2stage1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xp2stage2n p2stage2 p2stage1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xp2driverp p2 p2stage2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8
xp2drivern p2 p2stage2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xp2bpassn p2shift vdd p2bpass vss sg13_lv_nmos w=0.5u l=0.13u
xp2bpassp p2shift vss p2bpass vdd sg13_lv_pmos w=1u l=0.13u
xp2bstage2p p2bstage2 p2bpass vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xp2bstage2n p2bstage2 p2bpass vss vss sg13_lv_nmos w=1.5u l=0.13u
xp2bdriverp p2b p2bstage2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8
xp2bdrivern p2b p2bstage2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4

* p2d drivers
xp2dstage1p p2dstage1 p2late vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2dstage1n p2dstage1 p2late vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2dstage2p p2dstage2 p2dstage1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xp2dstage2n p2dstage2 p2dstage1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xp2ddriverp p2d p2dstage2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8
xp2ddrivern p2d p2dstage2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xp2dbpassn p2late vdd p2dbpass vss sg13_lv_nmos w=0.5u l=0.13u
xp2dbpassp p2late vss p2dbpass vdd sg13_lv_pmos w=1u l=0.13u
xp2dbstage2p p2dbstage2 p2dbpass vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xp2dbstage2n p2dbstage2 p2dbpass vss vss sg13_lv_nmos w=1.5u l=0.13u
xp2dbdriverp p2db p2dbstage2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8
xp2dbdrivern p2db p2dbstage2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4

* wire load estimates
* each phase line runs along both integrators and the comparator
xwp1 p1 vss cparasitic c=40f
xwp1b p1b vss cparasitic c=40f
xwp1d p1d vss cparasitic c=40f
xwp1db p1db vss cparasitic c=40f
xwp2 p2 vss cparasitic c=40f
xwp2b p2b vss cparasitic c=40f
xwp2d p2d vss cparasitic c=40f
xwp2db p2db vss cparasitic c=40f
xwclkb clkb vss cparasitic c=2f
xwp1select p1select vss cparasitic c=2f
xwp2select p2select vss cparasitic c=2f
xwselect1mid select1mid vss cparasitic c=2f
xwselect2mid select2mid vss cparasitic c=2f
xwp1shift1 p1shift1 vss cparasitic c=2f
xwp1shift p1shift vss cparasitic c=2f
xwp2shift1 p2shift1 vss cparasitic c=2f
xwp2shift p2shift vss cparasitic c=2f
xwp1late1 p1late1 vss cparasitic c=2f
xwp1late p1late vss cparasitic c=2f
xwp2late1 p2late1 vss cparasitic c=2f
xwp2late p2late vss cparasitic c=2f
xwp1stage1 p1stage1 vss cparasitic c=2f
xwp1stage2 p1stage2 vss cparasitic c=2f
xwp1bpass p1bpass vss cparasitic c=2f
xwp1bstage2 p1bstage2 vss cparasitic c=2f
xwp1dstage1 p1dstage1 vss cparasitic c=2f
xwp1dstage2 p1dstage2 vss cparasitic c=2f
xwp1dbpass p1dbpass vss cparasitic c=2f
xwp1dbstage2 p1dbstage2 vss cparasitic c=2f
xwp2stage1 p2stage1 vss cparasitic c=2f
xwp2stage2 p2stage2 vss cparasitic c=2f
xwp2bpass p2bpass vss cparasitic c=2f
xwp2bstage2 p2bstage2 vss cparasitic c=2f
xwp2dstage1 p2dstage1 vss cparasitic c=2f
xwp2dstage2 p2dstage2 vss cparasitic c=2f
xwp2dbpass p2dbpass vss cparasitic c=2f
xwp2dbstage2 p2dbstage2 vss cparasitic c=2f

.ends clockgen
