Simulation cost
===============

The mod_dc bench simulates the whole modulator on transistors for 320 clock cycles (127 us) from a supply
ramp, and is the longest bench of the project. Its deck integrates with gear at reltol = 3e-4, abstol = 1e-10,
vntol = 1e-5, trtol = 7 and a 5 ns maximum step. The deck keeps only the vectors that ``mod_dc.py`` reads,
and prints ngspice's own statistics (``rusage all``) into each run's log.

Every figure below is from the schematic, at din = 0.5, on the merged cells (OTA1 and the integrator 1
capacitors doubled). Each run was one ngspice thread started by ``signoff sim`` with its folder under
``build/simcost/``, and its CPU time is the user time that ``/usr/bin/time -v`` gave for the whole command
(netlisting and post-processing add about 2 s). The machine was shared with other work, so only runs made at
the same time compare closely.

Where the time goes
-------------------
The deck as landed, at tt (run ``landed_tt``), took 954 s of CPU. It needed 184017 accepted and 78953 rejected
time points (575 accepted points a cycle, 30 % of all points rejected) and 923196 Newton iterations, 3.5 a
point. Device evaluation took 88 % of the time, factoring 7 % and solving 1.5 %. Saving every node held
1.8 GB of memory.

Points per clock cycle, by the time after each clock edge, were counted from the same run:

.. list-table::
   :header-rows: 1

   * - after the edge
     - rising edge
     - falling edge
   * - 0 to 1 ns
     - 14.7
     - 11.3
   * - 1 to 5 ns
     - 19.4
     - 19.5
   * - 5 to 20 ns
     - 176.1
     - 170.6
   * - 20 to 60 ns
     - 62.1
     - 34.5
   * - 60 ns to the next edge
     - 37.5
     - 27.8

Six points in ten fall between 5 and 20 ns after an edge, while the clock generator switches its phase lines
one after the other and the switches they drive inject charge. Only 16155 points (9 %) were limited by the
maximum step. The supply ramp took 481 points, and the 64 cycles before the counted window took 20 % of the
points, which the plan's window requires.

Settings tried
--------------
Every setting that loosened the time step stopped with "timestep too small" and trouble at node vdd, each
time while a phase driver switched. The runs were made at tt:

.. list-table::
   :header-rows: 1

   * - setting (otherwise as landed)
     - stopped at
     - run
   * - reltol = 1e-3, trtol = 20
     - 8.06 us
     - ``new_tt``
   * - reltol = 1e-3, trtol = 20, itl4 = 50 (ngspice raises any itl4 below 100 to 100, so this is the run above)
     - 8.06 us
     - ``v2.tt``
   * - reltol = 1e-3
     - 7.09 us
     - ``v3.tt``
   * - reltol = 1e-3, rshunt = 1e12
     - 4.36 us
     - ``v5.tt``
   * - trtol = 20, 20 ns maximum step
     - 12.95 us
     - ``v1.tt``
   * - trtol = 20
     - 3.58 us
     - ``v4.tt``
   * - trtol = 20 with gmin = 1e-10, with pivrel = 1e-2, or with KLU
     - 3.58 us, 3.58 us, 2.01 us
     - ``q6``, ``q7``, ``q1``
   * - trtol = 10
     - 40.29 us
     - ``c1.tt``

A scratch copy of the trtol = 20 run with ideal resistors in place of the rppd resistors stopped as well, at
5.14 us, so the resistor model alone does not cause it.

Once the bench supply had its 100 pF decoupling, the full 320-cycle deck was tried again with four looser
settings at tt and at ss_cold, on the schematic (folders ``build/sc2/F1.tt`` to ``build/sc2/F4.ss_cold``). Every one stopped:

.. list-table::
   :header-rows: 1

   * - setting (otherwise as landed)
     - stopped at, tt
     - stopped at, ss_cold
   * - trapezoidal, reltol = 1e-3
     - 18.21 us
     - 18.03 us
   * - gear, reltol = 1e-3, vntol = 1e-6
     - 26.62 us
     - 0.76 us
   * - gear, reltol = 1e-3, trtol = 20
     - 26.23 us
     - 5.53 us
   * - trapezoidal, reltol = 1e-3, trtol = 20
     - 50.25 us
     - 2.80 us

Over the first 40 cycles, the run that got furthest at tt (gear, reltol = 1e-3, trtol = 20) needed 176
accepted points a cycle against 547 for the landed tolerances, and 40 s of CPU against 113 s (``build/sc2/s3``
and ``s0``), which is the saving that a looser step would give. The cause of the stops is a Newton iteration
that diverges when a step jumps an edge of p1 while the comparator starts to evaluate. The kit's device models
have no voltage limiting, the iterates grow until one is NaN, and ngspice starts every retry from that
iterate (Design failures, Looser tolerances stop the modulator transient). A lower charge tolerance makes the
step follow those edges, but the runs with it still stopped and needed twice the points a microsecond.

Settings that kept the landed tolerances ran through, but saved little. Over the first 12 us, KLU took 7 %
more time than the default solver (runs ``q2`` and ``q3``), trapezoidal integration needed 4 % fewer points
(``q4``), and raising vntol to 1e-4 or abstol to 1e-9 changed the iterations by 1 to 2 % (``q9``, ``q10``).
A 20 ns maximum step over the whole run removed 6 % of the accepted points and 2 % of the iterations, and
moved the first differing decision from cycle 137 to cycle 25 (``c2.tt``, 926 s of CPU, not run beside the
landed deck). It was not kept.

Time
----
The landed deck and the current deck were run at the same time at tt:

.. list-table::
   :header-rows: 1

   * - deck
     - CPU time
     - accepted points
     - rejected points
     - iterations
     - memory
     - run
   * - as landed
     - 954 s
     - 184017
     - 78953
     - 923196
     - 1.84 GB
     - ``landed_tt2``
   * - current
     - 945 s
     - 184017
     - 78953
     - 923196
     - 0.23 GB
     - ``new_tt2``

CPU time is user plus system time. The current deck differs from the landed one only in the vectors that it
keeps, so both solve the same time points and give the same figures, and it saves 1 % of the CPU time and
seven eighths of the memory. It does not reach the third of the landed CPU time that the design review asked for. That needs
about three times fewer points, which only a looser time step gives, and every looser time step stopped.

Accuracy
--------
Reference runs used the same deck at reltol = 1e-4 with a 1 ns maximum step. The comparison is made by
``python3 benches/mod_dc.py --compare REFERENCE RUN FCLK``, which reports the first cycle whose decision
differs, the differing decisions in the counted window (cycles 64 to 319), each integrator's peak
differential output in the window, and x2 at the decision edge of the first differing cycle.

.. list-table::
   :header-rows: 1

   * - run against its reference
     - corner
     - first differing cycle
     - differing in the window
     - x2 at that edge, reference and run
     - x1 peak
     - x2 peak
   * - ``landed_tt`` against ``ref_tt``
     - tt
     - 137
     - 38 of 256
     - -1.158 mV and 9.371 mV
     - 410.89 and 409.88 mV (-0.25 %)
     - 208.64 and 205.54 mV (-1.49 %)
   * - ``c2.tt`` against ``ref_tt``
     - tt
     - 25
     - 46 of 256
     - -0.685 mV and 0.424 mV
     - 410.89 and 409.73 mV (-0.28 %)
     - 208.64 and 205.64 mV (-1.44 %)
   * - ``new_ss_cold`` against ``dc_ref.ss_cold``
     - ss_cold
     - 7
     - 20 of 256
     - -132.8 mV and 494.5 mV
     - 410.98 and 471.04 mV (+14.6 %)
     - 206.47 and 211.47 mV (+2.4 %)

The density over the window is 0.5 in every run at tt, and the reference and the landed deck read the same
start-up time (3.6341 us). The current deck solves the same points as the landed one (``new_tt2`` and
``landed_tt2``), so the landed row holds for it. At tt the integrator peaks agree within 2 %. The decisions do not agree bit for bit,
even for the landed deck. Sampled at each rising clock edge, x2 of the landed deck drifts away from the
reference by a growing amount (0.85 mV within the first 32 cycles, 9.1 mV by cycle 127, and x1 by
0.28 mV), until a decision near zero flips at cycle 137, where the reference reads x2 = -1.16 mV. At din = 0.5
the loop repeats a short pattern, so a small difference in integrator charge moves the cycles at which
x2 comes close to zero. Whether the reference itself has converged was not checked with a tighter run.

At ss_cold the current deck (run ``new_ss_cold``, 1624 s of CPU, 302294 accepted and 139984 rejected points)
and its reference (``dc_ref.ss_cold``, 2387 s) part during start-up, at cycle 7, where x2 differs by 0.6 V.
Both read a density of 0.5 and a start-up of 126.09 us, but the x1 peak in the window differs by 14.6 %, so
the deck misses the 2 % accuracy aim at ss_cold.

Supply resistance and the extracted OTA1
----------------------------------------
Because every stop named node vdd, the 1 Ohm bench resistance between the supply source and vdd was lowered to
1 mOhm in a scratch copy of the current deck. With the landed tolerances it ran through at tt in 985 s of CPU,
with the same figures (density 0.5, start-up 3.63 us, 0.530 mW). With reltol = 1e-3 it stopped at 45.4 us
with trouble at node vdd as before. Neither was run beside the landed deck. The supply resistance is
therefore not the cause.

The extracted OTA1
------------------
Magic extracts every finger of OTA1 as its own transistor, 342 where the schematic has 48, and the benches
first simulated that netlist. They now simulate it with the parallel fingers merged (55 transistors,
``layout/reduce.py``, described in the layout notes). Both netlists were run side by side at tt with din =
0.5, the deck as it is, on the same machine at the same time:

.. list-table::
   :header-rows: 1

   * - OTA1 netlist
     - CPU time
     - density, start-up, power
     - run
   * - Magic's, 342 transistors (commit 694aa09)
     - 2318 s
     - 0.5, 3.8294 us, 0.45234 mW
     - ``build/cost/landed_tt`` in a checkout of 694aa09
   * - merged, 55 transistors
     - 1063 s
     - 0.5, 3.8294 us, 0.4523 mW
     - ``build/cost/reduced_tt``

The merged netlist takes 46 % of the CPU time. The two runs decide alike up to cycle 192, and their
integrator peaks in the window differ by 0.3 %. Against a reference run on the merged netlist at reltol =
1e-4 with a 1 ns step (``build/cost/ref_tt``, 1585 s of CPU), both part at cycle 137, where the reference's
x2 is -0.17 mV at the decision edge, a tie that any difference decides. In the window the merged run differs
from the reference in 28 decisions (the Magic netlist in 36), and its x1 and x2 peaks lie within 0.12 % and
0.17 % of the reference's.

At ss_cold the merged run (``build/cost/reduced_ss_cold``, 1140 s of CPU) and its reference at reltol =
1e-4 with a 1 ns step (``build/cost/ref_ss_cold``, 1771 s) both read a density of 0.5, and start-up times of
6.37 us and 6.17 us. They first part at cycle 157, where x2 at the decision edge is -3.44 mV in the reference
and +1.29 mV in the run. In the window they differ in 8 decisions, and the run's x1 and x2 peaks lie within
0.02 % and 0.33 % of the reference's, so the merged netlist meets the 2 % aim at ss_cold, which the earlier
deck above missed. These two runs shared the machine with other simulations, so their CPU times are
comparable with each other only.

The agree bench
---------------
The agree bench runs the circuit, tolerances and time step of mod_dc (the shared ``benches/modulator_dc.inc``)
at din = 0.3 and keeps five vectors. Its run at tt (``build/agree/tt``, OTA1 extracted) took 1173 s of CPU
(user time of the whole command), with 168759 accepted and 67777 rejected points, 848970 iterations and
0.12 GB of memory, and read density_diff = 0. mod_dc at tt and din = 0.5 was run beside it from the same commit (``build/agree/mod_dc_tt``)
and took 1152 s, with 167373 accepted and 67667 rejected points, and the figures of ``reduced_tt`` above. The
two decks differ only in din and in the vectors they keep, so the 2 % between them comes from the input.

Held-phase and psrr transients
------------------------------
Each held-phase bench (ota1_ol, ota2_ol, bias, both loop benches, noise, and model and agree through
``benches/model_blocks.py``) first runs sixteen clock cycles from the supply ramp and takes the end state as a
.nodeset for its operating point. Only the operating point that direct iteration reaches from there enters the
figures, so this transient now integrates with trapezoidal at reltol = 5e-4 and a 10 ns step limit, where it
used gear at 3e-4 and 2 ns; the held analyses keep the options of ``held.inc``. The benches that need both
phases take them from one run: its last p2 lasts a whole period, at whose end the p2 state is read, and the
clock then rises for half a period of p1. The comparator is held in reset in these decks, and the psrr deck
has none, so no decision starts at a p1 edge and neither deck needs the time-step guide of
``modulator_dc.inc``. A guide 1 ns ahead of each p1 edge, with the lags of the tt run, added points in both
(4778 to 5117 time points for the settle run at tt, 2593 to 3122 for psrr at tt and reltol = 5e-4). Trapezoidal at reltol = 1e-3 stopped on the supply ramp at
x_slow_bcs (0.49 us, node vdd); at 5e-4 the settle run went through at all eight corners.

The model reads its transfer and sample times from the phase edges of its settle run. Trapezoidal integration
put two to five points on each 0.5 ns edge and read both times 0.21 and 0.28 ns long at ss_cold, against a
reference at gear, reltol = 1e-4 and a 0.5 ns step, so that run keeps gear at 3e-4 (with the 10 ns limit,
within 0.02 ns of the reference). The psrr deck runs trapezoidal at its own reltol of 3e-4 with a 10 ns step
limit in place of 5 ns: at 5e-4 the held level of x1 moved by up to 1.9 mV at ss_cold. The agree bench no
longer measures the sampled noise or the supply coupling, which its quiet model does not use.

Every printed figure of ota1_ol, ota2_ol, bias, both loop benches and noise came out the same to its last
printed digit at tt, ss_cold, ss_hot, ff_cold and x_fast_hot_low (OTA1 extracted). psrr moved by at most
0.04 dB and the held x1 level by at most 0.7 mV (three samples at each sign-off corner, and samples 12 and 20
at ss_cold). In the model bench at its four corners, the transfer and sample times moved by at most 0.01 ns,
hvdd by at most 0.2 %, the supply rejection by at most 0.015 dB and the supply spur by at most 0.03 dB, and
every other figure stayed.

Each bench at tt was run in both trees at the same time, on the extracted OTA1:

.. list-table::
   :header-rows: 1

   * - bench
     - CPU time before
     - CPU time after
   * - ota1_ol
     - 77 s
     - 38 s
   * - ota2_ol
     - 86 s
     - 50 s
   * - bias
     - 78 s
     - 41 s
   * - ota1_loop
     - 177 s
     - 59 s
   * - ota2_loop
     - 153 s
     - 52 s
   * - noise
     - 162 s
     - 53 s
   * - model
     - 268 s
     - 156 s
   * - psrr, three samples
     - 90 s
     - 63 s

CI time
-------
One run of ``.ci/run`` on a clean clone of commit f0548bc with an empty HOME took 66.8 minutes of wall time on
8 cores and 27178 s of CPU (user time of the whole command, package installation included). A second run on
commit 8be6c97 took 67.6 minutes and 27572 s, and a third on commit c2dae6e (the same cells and benches)
took 67.2 minutes (4034 s; its CPU time was not recorded). The sign-off of the modulator spent 3552 s of wall time on its rows and 424 s on its three planted faults. The fifteen
transistor runs of the whole modulator dominate it. ngspice's own analysis time for each was:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - analysis time of each
   * - mod_dc, din = +-0.5 at every corner and -0.75, 0, +0.75 at tt
     - 11
     - 1137 s to 1250 s
   * - agree, din = 0.3 at every corner
     - 4
     - 1130 s to 1205 s

Together they take about 17900 s of CPU, which is 37 minutes on 8 cores if they packed perfectly, so CI
cannot reach the specification's 30 minutes with these runs at their present cost. Their cost was attacked
three times, each recorded under Settings tried: looser tolerances and trtol (every run stopped with
"timestep too small" at a phase edge), a 20 ns maximum step (which stopped with trtol = 20 and alone removed
6 % of the points), and another matrix solver, integration method, gmin or pivrel (which stopped, or ran
through and saved at most 4 %). None cut the points a cycle by the factor of three that was needed. Merging the
extracted OTA1's parallel fingers halved the cost (see The extracted OTA1), and is the only cut kept. Each run
is already as long as its rows need (64 cycles to settle and 256 counted), and each locked row needs its runs.

Not run
-------
The landed deck was not run at ss_cold, because it solves the same points as the current deck. No tighter
reference than reltol = 1e-4 with a 1 ns step was run. Looser settings were tried at tt and ss_cold only, and
every run used din = 0.5 only.
