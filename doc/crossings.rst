Crossings
=========

The sign-off corners hold process, supply and temperature together in their usual pairs. ``make crossings``
runs every block bench once, and the whole modulator at the two inputs of the density and start-up rows, at the
crossings of the specification's ranges, which no sign-off corner reaches:

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - temperature
     - supply
     - passives
   * - x_slow_cold
     - ss
     - -40 C
     - 1.08 V
     - typical
   * - x_fast_hot_low
     - ff
     - 85 C
     - 1.08 V
     - typical
   * - x_slow_bcs
     - ss
     - -40 C
     - 1.08 V
     - best case
   * - x_fast_wcs
     - ff
     - 85 C
     - 1.32 V
     - worst case

The corners are defined in ``crossings/crossings.toml``, which includes ``signoff/modulator.toml`` and so holds
each figure to the same row. It lives outside ``signoff/``, so CI does not run it. Each bench runs through
``signoff sim`` with one ngspice thread, and a run that misses a row or fails to finish is listed by the
target, which then fails. mod_dc runs at din = -0.5 and +0.5 (``--at din=-0.5`` and ``--at din=0.5``), and its
runs start first, as each takes about 14 CPU-minutes.

The block figures below come from one run of ``make crossings JOBS=3`` on the design of commit d3a949d (folders
``build/crossings/BENCH.CROSSING``), except those of settle, which come from the later runs named in Step
settling, on the same cells. OTA1 is its extracted layout with the parallel fingers merged, and the
other cells are schematics with their wire-load estimates. psrr is the worst of 30 fixed-seed mismatch
samples at each crossing.

Results
-------
The tables of this section, except the one below, are of the design before OTA1's drivers were widened and
the pcas replica's last resistor shortened (:doc:`supply_rejection`). After that change the settle and bias
benches were run again at the four crossings, one ``signoff sim crossings/crossings.toml BENCH --corner
CROSSING -j 1`` run each with OTA1 extracted. The other benches, psrr and mod_dc were not run again at the
crossings.

.. list-table:: Settle and bias after the driver change
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Figure (row limit)
     - x_slow_cold
     - x_fast_hot_low
     - x_slow_bcs
     - x_fast_wcs
     - met
   * - settle, t_settle, worst of three steps (at most 100 ns)
     - 72.56
     - 85.30
     - 68.37
     - 84.35
     - yes
   * - bias, OTA1 cascodes (at least 0 mV)
     - 169.59
     - -59.91
     - 198.90
     - -97.17
     - no
   * - bias, OTA2 cascodes (at least 0 mV)
     - 224.73
     - 13.93
     - 249.43
     - -24.14
     - no
   * - bias, least cascode headroom (at least 0 mV)
     - 147.02
     - -122.31
     - 158.40
     - -119.48
     - no

The pcas replica now gives the cascodes of both OTAs more room at every corner, and OTA2's cascodes gain
66 to 68 mV at the fast crossings (-52.1 and -92.5 mV before). OTA1's cascodes read -97.17 mV at x_fast_wcs
against -97.77 mV before, as the shorter resistor gives back what the wider drivers take. The least headroom
is still set by the bias cell's nbias2 replica cascode, whose gate is on vcm.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Figure (row limit)
     - x_slow_cold
     - x_fast_hot_low
     - x_slow_bcs
     - x_fast_wcs
     - met
   * - ota1_ol, DC gain (at least 60 dB)
     - 67.90
     - 68.12
     - 67.20
     - 72.93
     - yes
   * - ota2_ol, DC gain (at least 60 dB)
     - 66.62
     - 67.21
     - 66.25
     - 72.38
     - yes
   * - ota1_loop, phase margin (at least 60 deg)
     - 91.32
     - 80.94
     - 88.48
     - 62.92
     - yes
   * - ota1_loop, common-mode margin (at least 45 deg)
     - 65.60
     - 70.85
     - 64.67
     - 73.60
     - yes
   * - ota2_loop, phase margin (at least 45 deg)
     - 95.24
     - 89.91
     - 94.06
     - 80.40
     - yes
   * - ota2_loop, common-mode margin (at least 45 deg)
     - 60.49
     - 66.58
     - 58.80
     - 69.30
     - yes
   * - settle, t_settle, worst of three steps (at most 100 ns)
     - 75.16
     - 91.85
     - 71.53
     - 78.46
     - yes
   * - psrr, worst sample (at least 40 dB)
     - 47.62
     - 54.07
     - 45.73
     - 57.96
     - yes
   * - noise, estimate (at most 15 uV, stretch)
     - 8.32
     - 10.36
     - 8.80
     - 9.57
     - yes
   * - comparator, all four 1 mV decisions right
     - 1
     - 1
     - 1
     - 1
     - yes
   * - comparator, delay (at most 20 ns)
     - 1.853
     - 0.839
     - 1.812
     - 0.630
     - yes
   * - clockgen, shortest gap (at least 2 ns)
     - 4.81
     - 5.26
     - 4.77
     - 4.32
     - yes
   * - clockgen, phase order at every edge
     - 1
     - 1
     - 1
     - 1
     - yes
   * - bias, vcmi (0.68 to 0.72 V)
     - 0.69987
     - 0.69984
     - 0.69989
     - 0.69986
     - yes
   * - bias, least cascode headroom (at least 0 mV)
     - 147.02
     - -122.31
     - 158.40
     - -119.48
     - no

The on-resistance bench (switch_ron, no row) gives the longest path through the switches of each integrator:
2122 and 3679 Ohm at both slow crossings, 694 and 1357 Ohm at x_fast_hot_low, and 588 and 1530 Ohm at
x_fast_wcs. The slow crossings read the same because the bench has no passive device.

Step settling
-------------
The settle bench steps integrator 1 three times in one transient. After each step the clock is held low, so
that p2 stays on until the clock resumes two cycles later, and x1 settles fully. The mid step is u = +0.9
against v = -1 from about -0.32 V and ends near the middle of x1's range. The top step (u = +0.9 against
v = -1) ends near +0.445 V and the bottom step (u = -0.9 against v = +1) near -0.44 V, where OTA1's output
stage has the least room, and each is made with the decision that the loop has when it steps toward that end.
Every step is about 285 mV. Its settling time runs from the p2 edge until x1 stays within 0.1 % of the step,
with the final value taken as the mean of x1 over the last 100 ns of the hold. The bench prints each step's
end level, size and settling time, and ``t_settle_ns``, the row's figure, is the worst of the three. A step
that ends more than 20 mV from its planned level (-25, +445 and -440 mV) fails the run. The three levels move
together by about 20 mV from corner to corner with x1 at the first clock edge, from -35.8 to -15.9 mV for the
mid step, +436.6 to +456.4 mV for the top step and -448.1 to -428.2 mV for the bottom step.

.. list-table:: Settling time in ns, OTA1 extracted
   :header-rows: 1

   * - Corner
     - mid
     - top
     - bottom
     - worst
   * - tt
     - 73.51
     - 73.86
     - 72.85
     - 73.86
   * - ss_cold
     - 83.23
     - 80.74
     - 79.48
     - 83.23
   * - ss_hot
     - 81.57
     - 87.36
     - 90.45
     - 90.45
   * - ff_cold
     - 57.78
     - 57.43
     - 55.86
     - 57.78
   * - x_slow_cold
     - 74.18
     - 74.44
     - 75.16
     - 75.16
   * - x_fast_hot_low
     - 91.41
     - 91.85
     - 89.74
     - 91.85
   * - x_slow_bcs
     - 67.06
     - 69.43
     - 71.53
     - 71.53
   * - x_fast_wcs
     - 73.23
     - 78.46
     - 72.13
     - 78.46

Each figure comes from one run of ``signoff sim signoff/modulator.toml settle --corner CORNER -j 1`` at the
sign-off corners and of ``signoff sim crossings/crossings.toml settle --corner CROSSING -j 1`` at the
crossings, with the cells of commit 7015d9a. Every step settles within the 100 ns row. Two corners exceed
90 ns, ss_hot in its bottom step (90.45 ns) and x_fast_hot_low in its mid and top steps (91.41 and 91.85 ns).
The mid step is the bench's earlier single step and reads the same to within the held phase's 1 ns time step.
Run side by side at x_fast_hot_low, the single-step bench read 91.12 ns and the mid step 91.41 ns, with their
time points 0.3 ns apart.

Whole modulator
---------------
.. list-table::
   :header-rows: 1

   * - Crossing
     - din
     - density error (at most 0.04)
     - start-up in us (at most 20)
     - power in mW (at most 0.6)
     - met
   * - x_slow_cold
     - -0.5
     - 0
     - 6.368
     - 0.4637
     - yes
   * - x_slow_cold
     - +0.5
     - 0
     - 6.564
     - 0.4637
     - yes
   * - x_fast_hot_low
     - -0.5
     - none
     - none
     - none
     - no
   * - x_fast_hot_low
     - +0.5
     - none
     - none
     - none
     - no
   * - x_slow_bcs
     - -0.5
     - none
     - none
     - none
     - no
   * - x_slow_bcs
     - +0.5
     - none
     - none
     - none
     - no
   * - x_fast_wcs
     - -0.5
     - none
     - none
     - none
     - no
   * - x_fast_wcs
     - +0.5
     - none
     - none
     - none
     - no

Only x_slow_cold meets the rows. At the other three crossings a common mode never comes within 30 mV of vcm,
so start-up has no end, and the post-processing stops before it prints density and power. Read from the same
runs' tables outside ``signoff``, with the windows and functions of ``benches/mod_dc.py``, the bitstream
density is exactly -0.5 and +0.5 at every crossing, and the table below gives power and each OTA's output
common mode less vcm at the phase ends over the 256 counted cycles. The figures are those at din = +0.5, and
those at -0.5 differ by at most 0.6 mV and 0.1 uW.

.. list-table:: Output common mode less vcm in mV, din = +0.5
   :header-rows: 1

   * - Crossing
     - power in mW
     - OTA1
     - OTA2
   * - x_slow_cold
     - 0.4637
     - +13.1 to +26.3
     - +25.1 to +27.2
   * - x_fast_hot_low
     - 0.3899
     - -42.0 to -20.3
     - +7.4 to +10.1
   * - x_slow_bcs
     - 0.4959
     - +31.9 to +44.1
     - +32.6 to +34.6
   * - x_fast_wcs
     - 0.4637
     - -59.5 to -37.5
     - +0.1 to +3.5

At x_fast_hot_low and x_fast_wcs OTA1's common mode sits low, by 36 and 53 mV on average (40 and 57 mV at
the ends of p1), while OTA2's stays within its band. This is the case of the next section, in which the bias
cell's replicas leave saturation at ff and 85 C. At x_slow_bcs both common modes sit 32 to 44 mV high, and at
x_slow_cold OTA2's reaches 27.2 mV, within 3 mV of the band's edge. The cause at the slow crossings was not
looked into.

The figures come from two runs of ``make crossings CROSSING_BENCHES=`` (mod_dc alone), each with
``CROSSINGS`` set to two of the crossings and the layout already built (``make -o layout``), the fast and
hot ones with ``JOBS=1`` and the slow ones with ``JOBS=2``. They ran on the cells of commit 7015d9a with
OTA1 extracted, and each mod_dc run took 830 to 1131 CPU-seconds.

Cascode headroom at fast and hot
--------------------------------
At ff and 85 C the bias cell's cascodes leave saturation at both supplies. At x_fast_hot_low the nbias2
replica's cascode reads -122 mV, the reference cascode -72 mV, and the pcas cascodes of the OTA loads -54 mV
(OTA1) and -52 mV (OTA2). At x_fast_wcs the same devices read -119, -82, -98 and -92 mV. The cascode gates are
set by levels that do not follow the thresholds as they fall with temperature (vcm for the nbias2 replica's
cascode, a resistor drop for pcas), so each cascode drain comes within its saturation voltage. The OTAs still
meet their gain, margin and settling rows at both crossings, and their gain there is 4 to 7 dB below that at
ff_cold. At both crossings the headroom of each cascode and of the device below it adds up to less than zero
(-53 mV for the reference pair, -58 mV for the nbias2 pair, -4 and -26 mV for OTA2's load and cascode), so no
resizing of the bias cell alone keeps both saturated (Design failures, Cascode headroom lost at fast and hot).
Three further attempts there changed the loads' degeneration, the bias scheme and the OTAs' share of load
current. The best of them kept every cascode saturated at all eight corners, but OTA1 then settled in
106.02 ns at ss_hot against the 100 ns row (OTA1 extracted, ``signoff sim`` of settle on a scratch copy with that
bias scheme, not committed). With the present OTA1 first stage its outputs must lie between 0.595 and
0.679 V at x_fast_hot_low, and the replica that sets them puts them 0.112 V higher there than at ss_hot, where
settling needs them at about 0.57 V. The case is not mended and stays open in ``signoff/pending`` (item
``crossing_headroom``) with the figures above as its best; mending it takes a new OTA1 first stage.
