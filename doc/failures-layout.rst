Load row of OTA1 off its centroid
---------------------------------
The first OTA1 layout placed the static loads (three units a side) and the steered loads (two a side) in one
row as ``load_p load_n trim_p trim_n load_p load_n trim_n trim_p load_n load_p``. Three units a side in a row
of ten have no common centroid, and the centroids of the two static loads sat a third of a pitch apart. A dummy now
stands at the middle of the row, with ``load_p load_n trim_p trim_n load_n`` on its left and the mirror order
on its right, so every load shares the dummy's centroid. DRC and LVS stayed clean
(``signoff run signoff/ota1.toml``), and ``tests/test_layout_ota1.py`` checks the centroids of every matched
row.

OTA1 differential margin on the extracted layout
------------------------------------------------
With the extracted OTA1, ota1_loop reads 40.71 deg of differential margin in p1 at ff_cold, against 60, with
the crossover at 113 MHz (``build/layout-runs/ota1_loop.ff_cold.v2``). The schematic reads 89.9 deg at
63 MHz (``ota1_loop.ff_cold.schematic``), but its return ratio stays within about 1 dB of one from 40 to
200 MHz, rises above one again and last crosses it near 224 MHz with about -12 deg. The bench reads the
first crossing only. The extracted wiring lifts the ratio just above one through that range, so only the
last crossing is left. No layout change was made for it, because trials on the extracted netlist moved the
margin both ways (2.2 deg without the wiring of gp and gn, 80.4 deg without that of sp and sn). The cause is
the flat return ratio of the compensation network, and the row stays open.

Supply rejection lost to unequal routing
----------------------------------------
With each net on a track in the order of first use, the psrr bench read 43.23 dB worst of 5 samples at
ss_hot on the extracted OTA1, where the schematic reads 52.79 dB for the same samples
(``build/layout-runs/psrr.ss_hot`` and ``psrr.ss_hot.schematic``). The two halves had different
neighbours, so gp had 20.5 fF to vdd and 25.5 fF to pcas against 15.0 fF and 16.9 fF on gn. Splitting every
wiring capacitor equally between a net pair and its mirror restored 52.08 dB (``try/psrr_mirrored``). The
tracks of each pair are now mirrored about the shared nets, with vss tracks beside them, and the bench reads
48.46 dB at ss_hot and 59.31 dB at ff_cold (``psrr.ss_hot.v2``, ``psrr.ff_cold.v2``).
