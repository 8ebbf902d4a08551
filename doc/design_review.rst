Design review
=============

The plan was reviewed before design work, by reading and hand arithmetic, and later by a second reading of the
plan against the requirements. The table keeps each failing case, its severity, the fix (or the reason for
none) and the test or run that covers it. Bench and row names are those of ``signoff/modulator.toml``. Every
figure in the table is from a schematic simulation, by ``signoff run signoff/modulator.toml`` or by
``signoff sim signoff/modulator.toml BENCH`` for the bench it names; the gm ratios are from the OTA operating
points of the same schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 33 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CMFB steering the first-stage sinks: two inversions make the common-mode loop positive, and both
       OTAs latch at a rail after the supply ramp.
     - serious
     - The switched-capacitor CMFB steers the second-stage sinks (one inversion); a local loop steers part of
       the first-stage loads. The loop benches read a positive loop as a negative margin (tests in
       ``tests/test_loopgain.py``).
     - ota1_cm_pm, ota2_cm_pm, startup
   * - R2
     - Summing and CMFB sense nodes have no dc operating point in the AC benches; open-loop inputs biased at
       vcm instead of vcmi.
     - serious
     - ``benches/held.inc`` gives each such node an inductor to the voltage it holds in operation: each
       summing node vcmi plus half the output difference, each CMFB node nbias2 plus the output common-mode
       error. The held operating point was compared once with a transient: at tt in p2 the op gives output
       common modes of 0.6096 V (OTA1) and 0.6132 V (OTA2); mod_dc at tt, din = 0.5, gives 0.6100 V and
       0.6134 V at the end of p2.
     - ota1_gain, ota2_gain, ota1_pm, ota1_psrr, noise
   * - R3
     - Short-channel transmission gates are off near 0.6 V at ss_cold and 1.08 V.
     - serious
     - Every switch sized from the on-resistance sweep ``benches/switch_ron.sp`` (``make ron``). At ss_cold the
       worst sc1 path is 2.12 kOhm (budget 5 kOhm) and the sc2 path 3.68 kOhm; vrefp passes a PMOS alone
       (401 Ohm), vrefn an NMOS alone (471 Ohm). The signal and vcm gates are L = 0.3 um transmission gates, not
       long-channel ones (see ``doc/failures.rst``). The top-plate PMOS needs vcmi of 0.65 V or more.
     - switch_ron (schematic, ss_cold), density and startup at ss_cold
   * - R4
     - With a1 = a2 = 1/2, x1 swings beyond the OTA range.
     - serious
     - a1 = 1/4 (Cs1 = 2 pF, Ci1 = 8 pF), integrator 2 with Cs2x = 0.5 pF, Cs2d = 0.25 pF and Ci2 = 1 pF.
     - tracking_tt at +-0.75; the model prints the peaks of x1 and x2 at -6 dBFS (0.410 V and 0.314 V at tt)
   * - R5
     - A PMOS input pair of 40 um2 makes OTA1 flicker noise three times its budget.
     - serious
     - NMOS input pair of 100 um2 a device (25/4 um). The load-to-input gm ratio is 0.53 at tt against 0.5
       in the plan; not changed, as the in-band noise term reads 8.0 uV at tt.
     - noise (stretch), sndr
   * - R6
     - Settling misses 100 ns at ss_hot with the plan's first budget.
     - serious
     - OTA1 budgeted at ss_hot; the settle bench reads 59.7 ns there.
     - ota1_settle at every corner
   * - R7
     - The cascode's finite gm puts a zero and a complex pair near the crossover.
     - serious
     - Wide short cascode over a long input pair; gm ratio 1.88 at tt and 1.98 at ss_hot, just under the
       rule of 2. Not changed further, since the differential margin reads 76 to 91 degrees.
     - ota1_pm, ota2_pm
   * - R8
     - The agreement run counts start-up cycles.
     - serious
     - mod_dc and agree run 280 cycles from the supply ramp and count cycles 24 to 279, ten cycles after the
       latest start-up (14 cycles, x_slow_cold). agree starts the model from the integrator states that the
       transistors reach at the start of cycle 24, with the block
       parameters that the bench measures at its corner. density_diff reads 0 at every corner.
     - model_agreement
   * - R9
     - Quantisation noise low in the budget.
     - moderate
     - Cs1 = 2 pF, as built in sc1.
     - sndr
   * - R10
     - The sinc3 output wraps at positive full scale.
     - moderate
     - The decimator takes the bitstream as 0 and 1 and gives a 22-bit unsigned output, with every stage 22
       bits wide, so full scale reads 2^21.
     - sinc3_bench
   * - S1
     - The local common-mode loop of each OTA had no stability figure, and could ring at 30 degrees.
     - serious
     - The loop benches break the CMFB loop and the local loop as well as the differential loop, by Tian's
       injection at the gates each loop drives, in both phases; cm_pm_deg is the worst of the two loops.
     - ota1_cm_pm, ota2_cm_pm
   * - S2
     - vcmi from an absolute rppd value falls to 0.63 V at ss_cold with rppd 10 % low, starving the tail
       and the top-plate switches.
     - serious
     - vcmi comes from an rppd divider between vrefp and vcm (vcm + (vrefp - vcm)/3), a resistor ratio; it is
       0.700 V at every corner.
     - density and startup at every corner, and the crossing runs (:doc:`crossings`)
   * - S3
     - The model's supply spur, taken from matched halves, has no mismatch in it and would pass a sample
       that misses the PSRR row by 10 dB.
     - serious
     - The model bench runs the psrr circuit at the ripple frequency (fs - 2 kHz) with three fixed-seed
       mismatch samples and keeps the one with the largest Hvdd/Hsig. The spur reads -81.5 dBFS at tt and
       -72.4 dBFS at ss_cold, where the worst sample rejects the rail by 42.8 dB (``doc/model.rst``).
     - supply_spur (stretch), missed at ss_cold
   * - R11
     - Common-mode margins with no room for layout: OTA2's local loop read 44.87 deg in p1 at ff_cold and
       OTA1's 46.75 deg, with no wire load on any node inside the OTAs, and each capacitor tried on one
       loop took margin from the other.
     - serious
     - Wire-load estimates inside every cell (OTA1's replaced by its extraction). The sense devices of the
       local loop were shortened at the same W/L, which removes their pole on the first-stage outputs, and
       Cc was raised, so that both crossovers fall together. The worst common-mode margins are 63.92 deg for
       OTA1 (extracted) and 58.29 deg for OTA2, both at ff_cold in the local loop in p1 (``make check``).
     - ota1_cm_pm, ota2_cm_pm at every corner, OTA1 extracted
   * - R12
     - PSRR samples measured by different circuits: mismatch sample 27 at ss_cold found no operating point,
       and a retry ladder tried shunts and gmin until one converged.
     - serious
     - A transient of that sample from the supply ramp settles to one state (x1 common mode 0.628 V), so the
       circuit has no second state there. The psrr bench now measures every sample the same way, in a
       transient from the supply ramp with the real clock up to the integrating phase, held there, with a
       1 MHz tone on the rail. The retry ladder was removed, and the held-phase benches start their operating
       point from a transient with gmin and source stepping switched off.
     - ota1_psrr, all 120 samples at five held states, OTA1 extracted: 43.76 dB worst (ss_cold, sample 20,
       ``.ci/run`` on commit 4dd5dfc)
   * - R13
     - Noise leaves no SNDR margin: 17.7 uV at ss_hot beside 11.5 uV of quantisation noise against the
       21.2 uV that 80 dB allows at -6 dBFS.
     - serious
     - The noise bench splits the estimate by source. OTA1's cascodes added as much noise as its input pair
       in p2, because Cc holds their sources at high frequency. OTA1 and the integrator 1 capacitors were
       doubled, Cc raised to 3.7 pF and the pair widened. The estimate is 10.35 uV worst (ss_hot, OTA1
       extracted, ``make check``). ``doc/noise.rst`` gives the split.
     - noise (stretch row), sndr
   * - R14
     - CI at twice its aim: one 320-cycle run of mod_dc (the deck then) took about 21 minutes and CI about
       55 minutes on 8 cores.
     - moderate
     - The deck keeps only the vectors that ``mod_dc.py`` reads (0.23 GB of memory against 1.84 GB). Every
       looser time step stopped with trouble at node vdd until the time-step guide of R22.
     - the CPU time of mod_dc; density at every corner
   * - R15
     - The comparator, clock generator and bias had no bench of their own, so the crossings had nothing short
       to run.
     - moderate
     - Benches comparator, clockgen and bias, each a short deck at every corner with rows of their own.
     - comparator, clockgen and bias rows; ``make crossings``
   * - R16
     - Inner nets lost in extraction: benches probe xota1.cmfb and ploc by name, and ngspice makes a new,
       floating node of a name that does not exist.
     - serious
     - The probed inner nets are labelled in the layout, and ``layout/probes.py`` fails a bench whose probe
       names no net of its cell in the netlist that it simulates.
     - ``tests/test_layout_probes.py``; ota1_alone and the modulator benches on the extracted OTA1
   * - R17
     - The model's slew rate and output swing are printed by no bench.
     - moderate
     - The model bench measures both at its corner, held in p2: the swing by a DC sweep (where the incremental
       gain falls to a tenth) and the slew rate as the steepest recovery after the decision turns over. The
       smallest are 0.699 V of differential swing and 41.2 V/us (OTA1, ss_hot). x1 peaks at 0.410 V at
       -6 dBFS, so no state is clipped (``doc/model.rst``).
     - model (ota1_swing_v, ota1_slew_v_per_us and the other parameters it prints), sndr
   * - S4
     - The phase margin was read at the first unity crossing of the return ratio only. OTA1's return ratio
       stayed within about 1 dB of one from 40 to 200 MHz and crossed one again near 200 MHz, where the margin
       was near zero on the schematic and the extracted OTA1 read 40.71 deg at ff_cold.
     - serious
     - The margin is the worst over every crossing (``tests/test_loopgain.py``). OTA1's drivers were lengthened
       to 0.8 um, which loads gp and damps the pole pair of the cascode source and Cc, and Cc was raised to
       3.7 pF. The extracted OTA1 reads 77.05 deg worst (ff_cold, p1, ``make check``).
     - ota1_pm, ota2_pm
   * - S5
     - At ff and 85 C (1.08 V, and 1.32 V with worst-case passives), outside the sign-off corners, the bias
       cell's cascodes and the OTAs' load cascodes leave saturation by up to 122 mV.
     - moderate
     - Not mended. OTA1's first-stage outputs follow the drivers' pmos threshold, which leaves them a window
       of 0.595 to 0.679 V at ff, 85 C and 1.08 V with no margin, while settling at ss_hot needs them at
       about 0.57 V or more, and the replica puts them 0.112 V higher at ff and 85 C. Three attempts on the bias scheme and
       the load share are recorded in :doc:`failures`; the one that saturated every cascode at all eight
       corners settled in 106.02 ns at ss_hot. A fix is a new OTA1 first stage.
     - bias.headroom_mv at the crossings (``make crossings``), ``signoff/pending`` item crossing_headroom
   * - R18
     - Supply rejection measured at the best state only: the psrr bench held x1 near zero, where the rail
       couples least, and changed its decision inside the tail of p2. Held at -0.49 V the landed design read
       40.03 dB at ss_cold without mismatch and 37.60 dB over 30 samples, and the model took its supply
       coupling from the same best state.
     - serious
     - The bench holds integrator 1 at five states that the loop visits in one transient a sample (x1 near
       zero with v = -1, +-0.41 V and +-0.49 V, each with the decision the loop has there), changes the
       decision a quarter period into p1, fails a held level more than 30 mV off its target and prints the
       worst state. The model's supply path takes the worst state and seed. OTA1's drivers are three times as
       wide at the same current and its halves are routed with equal parasitics (:doc:`supply_rejection`).
     - ota1_psrr (120 samples, OTA1 extracted), supply_spur, ``tests/test_psrr.py``,
       ``tests/test_model_blocks.py``
   * - R19
     - Bias replicas at fast and hot: at ff and 85 C the nbias2 replica cascode and the reference cascode
       leave saturation, OTA1's output common mode sits 20 to 60 mV below vcm at x_fast_hot_low and
       x_fast_wcs, and the start-up row is never met there. Both common modes sit 32 to 44 mV high at
       x_slow_bcs.
     - serious
     - Not mended. mod_dc runs at +-0.5 at the four crossings in ``make crossings``, and the crossings'
       figures are in :doc:`crossings`. The cascodes of OTA1 now take the room above the wide drivers from
       the static loads (a shorter resistor over the pcas replica). A fix of the replicas needs the new OTA1
       first stage of S5.
     - mod_dc and bias.headroom_mv at the crossings (``make crossings``), ``signoff/pending`` items
       crossing_headroom and crossing_startup
   * - R20
     - The agreement figure cannot fail for errors that cost SNDR: density over 256 cycles moves in steps of
       1/128, so a model with c2 halved (77.95 against 82.58 dB) or OTA1's beta GBW divided by 10 reads
       density_diff 0 at every corner.
     - moderate
     - The agree bench also predicts x1 and x2 one cycle on from the transistors' states and decisions at
       each of the 256 counted cycles with the model's own step function, and the project's row model_step
       holds the rms error over the rms step, worse integrator, to 0.005. c2 halved reads 0.30 and the slower
       OTA1 0.022 to 0.165 on the recorded tt states.
     - model_step at every corner, ``tests/test_agree.py``
   * - R21
     - Settling margin at fast and hot: the settle bench's one step ended mid-range, while the output stage
       loses room near the swing edge. With steps ending near +-0.44 V the landed OTA1 read 90.45 ns at
       ss_hot and 91.85 ns at x_fast_hot_low.
     - moderate
     - The bench adds a step ending near +0.445 V with v = -1 and one near -0.44 V with v = +1, and prints
       the worst of the three. With the wide drivers OTA1 settles in 77.88 ns or less at the sign-off corners
       and 85.30 ns or less at the crossings (extracted).
     - ota1_settle, settle at the crossings (``make crossings``), ``tests/test_settle.py``
   * - R22
     - Where a whole-modulator run spends its time: a 320-cycle run cost about 19 CPU-minutes, the kit's PSP
       model is evaluated at every Newton iteration (no bypass), and every looser setting stopped at a p1
       edge. Start-up ends within 14 cycles, against 64 run before the counted window.
     - moderate
     - A time-step guide: the first run of each deck measures when the p1 driver chain switches, and three
       bench-only pulse sources put six breakpoints across it at each edge, so trapezoidal integration at
       reltol = 5e-4 ran through in all 19 runs of mod_dc at the sign-off corners and crossings and in agree at
       the four sign-off corners. The counted window starts at cycle 24 and the runs end at 280 cycles. The
       held-phase settle runs and psrr integrate with trapezoidal (a settle run that stops runs once more at
       gear), one settle run serves both phases, and
       agree no longer measures the noise and supply coupling that its quiet model does not use. Resized
       phase-line drivers were measured and not kept (``doc/simulation_cost.rst``).
     - the CPU time of mod_dc side by side with the landed deck (852 s against 1742 s at tt), the accuracy runs
       against a reference at reltol = 1e-4 and a 1 ns step at tt and ss_cold, CI's time by bench
