Crossings
=========

The sign-off corners hold process, supply and temperature together in their usual pairs. ``make crossings``
runs every block bench once at the crossings of the specification's ranges, which no sign-off corner reaches:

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
target, which then fails.

Every figure below comes from one run of ``make crossings JOBS=3`` on the design of commit d3a949d (folders
``build/crossings/BENCH.CROSSING``). OTA1 is its extracted layout with the parallel fingers merged, and the
other cells are schematics with their wire-load estimates. psrr is the worst of 30 fixed-seed mismatch
samples at each crossing.

Results
-------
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
   * - settle, t_settle (at most 100 ns)
     - 74.18
     - 91.12
     - 67.06
     - 73.23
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
