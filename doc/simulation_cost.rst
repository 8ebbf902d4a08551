Simulation cost
===============

The mod_dc and agree benches simulate the whole modulator on transistors from a supply ramp: 2 us of ramp and
idle clock, then 280 clock cycles (111.4 us), of which cycles 24 to 279 are counted. They share the circuit,
tolerances and time step of ``benches/modulator_dc.inc``, and are the longest runs of the project. The deck
integrates with trapezoidal at reltol = 5e-4, abstol = 1e-10, vntol = 1e-5, trtol = 7 and a 5 ns maximum
step, with a time-step guide over the p1 driver chain. It keeps only the vectors that the post-processing
reads, and prints ngspice's own statistics (``rusage all``) into each run's log.

ngspice evaluates the kit's PSP model through OSDI at every Newton iteration, with no bypass, so the CPU time
of a run follows its Newton iterations closely. Reruns of one deck on one machine vary by several percent in
CPU time under load, so the tables below compare runs made side by side, and give time points and iterations,
which do not vary.

Time-step guide
---------------
Every setting looser than gear at reltol = 3e-4 stopped with "timestep too small" at node vdd, and every stop
of a guided run fell within 0.6 ns of the moment that the p1 driver chain switches, at either edge of p1: a
step that jumps the chain diverges, because the kit's device model has no voltage limiting and ngspice retries
from the diverged iterate (Design failures, Looser tolerances stop the modulator transient, and Looser
tolerances stop at the p1 driver chain). The guide keeps every step there short. Three bench-only pulse
sources, each on a node of its own with a 1 MOhm load, put their corners, which are breakpoints, at six
instants an edge, evenly from 0.3 ns before p1shift crosses mid-supply to 0.3 ns after p1 crosses it. After
each breakpoint ngspice starts again with a tenth of the distance to the next one, so no step inside the
window exceeds about 0.1 ns.

p1 rises 9.5 ns (ff_cold) to 20.2 ns (ss_hot) after the rising clock edge and falls 4.1 to 8.1 ns after the
falling one (the guide's lines in the runs of mod_dc of the CI run below), and the chain starts about 1 ns
ahead of it, so the times cannot be typed into the deck. Each run first simulates to 0.7 of a period after the second clock
edge with the landed gear setting, measures the four crossings there, sets the pulse sources with ``alter``,
and then runs the whole deck from the start. The first run costs about 3 % of the iterations and prints a
line ``guide: p1 rises ... ns after the rising clock edge and falls ... ns after the falling one``, with the
measured lags. A failed measurement leaves an undefined vector and an ngspice error, which fails the run.

Counted window
--------------
Start-up, from the supply reaching 90 % until both OTAs' output common modes stay within 30 mV of vcm at the
phase ends, took at most 14 cycles after the first clock edge (x_slow_cold, din = +0.5). At the three
crossings where a common mode settles outside that band (x_fast_hot_low, x_fast_wcs and x_slow_bcs, Crossings)
both common modes are within 30 mV of their own final levels 3.5 to 10.5 cycles after the first edge. The
window therefore starts at cycle 24, ten cycles after the latest start-up, and the runs end with the 256
counted cycles (280 in all, where they ran 320). The model's start in agree is read at the same cycle. The
start-up figures come from the 19 runs of mod_dc in set ``m7``, at din = -0.5 and +0.5.

Phase-line drivers
------------------
The phase-line drivers were sized to their loads (an eighth of today's width on p1, p2, p2d and p2db, a
quarter on p1b, p2b, p1d and p1db), which kept every clock generator row at the eight corners (shortest gap
2.83 ns at ff_cold, the slowest edge 0.78 ns at ss_hot, 4.94 uA at tt) and moved OTA1's settling by less
than 0.5 ns. Run side by side over 40 cycles at tt, the resized drivers took 15.0 % of the points and 12.5 %
of the iterations from the landed setting (``hclk_oldland`` against ``hclk_newland``), but only 5.5 % of the
points and 0.1 % of the iterations from the guided trapezoidal setting (``hclk_old40``, ``hclk_new40``). They
also made the gear setting stop on the supply ramp at ss_cold with din = -0.5 (Design failures, Slower
phase-line drivers and the supply ramp), so the landed drivers are kept.

Progress of make run
--------------------
mod_dc pauses every 8000 time points (``stop after``) and prints ``progress: T of 111.375 us simulated``
before it resumes, and ``make run`` shows those lines while the run goes on. Pausing does not change the
solution: a deck with the pauses and the same deck without them stopped at the same two instants, to six
digits (73.4972 and 84.0446 us, an earlier guide at tt with din = -0.5 and +0.5, sets ``matrix`` and
``noprog``).

Attempts
--------
The guide was reached in these steps. Each was a scratch copy of the mod_dc deck with OTA1 extracted, run by
ngspice outside the sign-off (named runs) or through ``signoff sim`` (named sets of runs), at din = +0.5
unless given. Iterations are ngspice's count for the whole run, the guide's first run included; the landed
deck needs 106897 over 40 cycles at tt (``c40_landed``).

.. list-table::
   :header-rows: 1
   :widths: 40 45 15

   * - setting
     - result
     - runs
   * - trapezoidal, reltol = 1e-3, a breakpoint 1 ns ahead of each p1 edge, measured by a first run
     - 40 cycles ran at tt, ss_cold, ss_hot and ff_cold, 53630 iterations at tt; gear at 1e-3 took 83010
     - ``c40_trap10``, ``d40_gear``
   * - the same over 280 cycles, 0.5 ns ahead
     - ran at ss_cold (both signs), ff_cold, x_fast_wcs and x_slow_bcs (-0.5); stopped at ss_hot with
       din = -0.5 at the p2d edge of cycle 24
     - ``L_*``
   * - with trtol = 20, reltol = 1.5e-3 or 2e-3, or a 20 ns maximum step
     - stopped within 40 cycles at tt, ss_cold or ff_cold; the 20 ns step on the supply ramp at ss_cold
     - ``e1`` to ``e6``, ``f3`` to ``f6``, ``d40_r2``
   * - breakpoints ahead of every edge of p1, p2, p1d and p2d
     - 69055 iterations over 40 cycles at tt; stopped at ss_hot (-0.5) in cycle 55 at a p1 edge
     - ``d40_all``, ``M_all1``
   * - trapezoidal damped toward gear (xmu = 0.3 or 0.4)
     - stopped at ss_hot (-0.5)
     - ``N1_xmu3``, ``N2_xmu4``
   * - gear at reltol = 1e-3 with the p1 breakpoint, 280 cycles
     - ran at ss_hot (-0.5) with 490537 iterations
     - ``N3_gear``
   * - trapezoidal at reltol = 5e-4, a breakpoint 1 ns ahead
     - ran at ss_hot (-0.5), 393555 iterations; with the resized drivers it stopped at tt in cycle 156, 0.4 ns
       before p1's mid-swing
     - ``M_p1r5``, ``P_tt_r5_l1``
   * - two breakpoints an edge, 0.3 ns before the chain starts and at p1's mid-swing
     - at reltol = 1e-3 the scratch runs went through at tt, ss_cold and ss_hot (281000 to 296000
       iterations), but the deck stopped in 11 of 19 runs of the sign-off corners and crossings (resized
       drivers); at 5e-4, with the landed drivers, 3 of the first 10 runs stopped
     - ``Q2``, ``Q5``, ``Q6``, sets ``matrix``, ``m6``
   * - a lower charge tolerance (chgtol = 1e-15) with the two breakpoints
     - 382085 iterations at reltol = 1e-3 against 384881 without it at 5e-4; at 2e-3 x2's peak read 9 % high
     - ``X1``, ``X3``, ``Q1``
   * - a 1 GHz to 3.5 GHz sinusoid on a bench capacitor, gated around the p1 rise, which holds the step near
       40 ps there
     - ran at ss_cold and ss_hot but stopped twice at tt at the p1 fall, which it did not cover
     - ``W1`` to ``W4``
   * - six breakpoints an edge, reltol = 5e-4 (the deck)
     - every one of the 19 runs of mod_dc at the sign-off corners and crossings, and agree at the four
       sign-off corners, went through; 388000 to 435000 iterations a run
     - sets ``m7``, ``m9``
   * - the deck with a 10 ns maximum step and its first run on the first clock edge
     - stopped on the supply ramp at ss_cold (+0.5, 0.50 us)
     - set ``m10``

Looser settings also lose accuracy before they stop. Against the reference at tt, reltol = 1e-3 read x2's peak
4.3 % high (``Q2``), and at 2e-3 the comparator decided wrongly and x1's peak read 17 to 37 % high (``R1``,
``W5``).

Time
----
The landed deck (320 cycles, gear at reltol = 3e-4) and the deck above were run at the same time at tt with
din = 0.5, each as one ngspice thread started by ``signoff sim`` on an otherwise idle machine, OTA1
extracted (sets ``side/landed_tt`` and ``side/new_tt``). CPU time is the user time of the whole command:

.. list-table::
   :header-rows: 1

   * - deck
     - CPU time
     - accepted points
     - rejected points
     - iterations
   * - landed
     - 1742 s
     - 167373
     - 67667
     - 841453
   * - guided, 280 cycles
     - 852 s
     - 85608
     - 23583
     - 426594

The guided deck takes 49 % of the landed deck's CPU time. The 19 runs of set ``m7`` needed 388000 to 435000
iterations each (ff_cold the most), against 841453 for the landed deck at tt. Of its 299 accepted points a
cycle at tt, 80 lie in the two guide windows and 55 are held to the 5 ns maximum step. The machine of these
runs evaluates an iteration in about 2.0 ms, where the earlier runs below took about 1.4 ms, so only runs
made side by side compare.

``make run`` (tt, din = 0.3) was run on fresh clones of the landed commit 59f42cf and of commit ee2f781 at the
same time, layout included (user and system time of the whole command): the landed tree took 1606 s of wall
time and 1611 CPU-seconds (848970 iterations) and showed nothing until its figures, and this one 762 s and
762 CPU-seconds (428935 iterations), 47 % of both, printing its progress about once a minute. Both read
density 0.29688 and start-up 3.8294 us; power read 0.45491 and 0.45504 mW (OTA1 extracted, every other block
a schematic).

Accuracy
--------
Reference runs used the landed deck's circuit (OTA1 extracted, every other block a schematic) over 280
cycles at gear, reltol = 1e-4 and a 1 ns maximum step, at din = 0.5 (``REF2_tt``, 1101102 iterations, and ``REF2_sc``, 1132291). They are compared by
``python3 benches/mod_dc.py --compare REFERENCE RUN FCLK``, which reports the density over the counted
window, both start-up times, each integrator's peak over the window (of the whole waveform, and of the
settled values 5 ns before each clock edge), the first cycle whose decision differs and x2 at that edge:

.. list-table::
   :header-rows: 1

   * - run against its reference
     - density
     - start-up
     - x1 peak, settled
     - x2 peak, settled
     - first differing cycle, differing in the window
   * - guided deck, tt (``m7``)
     - 0.5 and 0.5
     - 3.8294 and 4.0247 us
     - +0.35 %, +0.32 %
     - -0.26 %, +0.67 %
     - 129, 50 of 256
   * - guided deck, ss_cold (``m7``)
     - 0.5 and 0.5
     - 6.1731 and 5.9778 us
     - +0.06 %, -0.01 %
     - +0.34 %, -0.00 %
     - 193, 16 of 256
   * - landed deck, tt (``side/landed_tt``)
     - 0.5 and 0.5
     - 3.8294 and 3.8294 us
     - +0.12 %, +0.02 %
     - -0.17 %, -0.56 %
     - 137, 20 of 256

Start-up differs by half a cycle at both corners, where it is read at phase ends. At tt the guided run
decides as the reference does up to cycle 129, but x1 drifts by about 9 uV a cycle (1.2 mV by cycle 128, 0.3 %
of its peak), and with the same decisions x2 integrates the drift to 32.5 mV by cycle 129. There the
reference's x2 is -20.4 mV and the run's +12.2 mV, so the two decide differently and part from then on. At
ss_cold the drift is smaller (x1 within 0.22 mV and x2 within 2.3 mV by cycle 129), and they part at cycle
193, where x2 is +1.7 mV in the reference and -9.5 mV in the run. At din = 0.5 the loop repeats a short
pattern, so a small difference in charge moves the cycles at which x2 comes near zero without changing the
count of each decision over the window. The landed deck parts from the reference in the same way at cycle
137, where the reference's x2 is -0.17 mV.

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

The psrr deck now holds integrator 1 at five states in one transient a sample (14.96 us, against 9.75 us
for the single hold), with 0.5 us of settling and a 1 us window a state and the signal gain measured once.
Side by side at ss_cold without mismatch, on the design before OTA1's drivers were widened and with other
jobs on the machine, the single-hold deck took 32.2 CPU-seconds (mean of two runs) and the new one 63.8 s,
1.98 times as long, with 27,044 against 13,033 Newton iterations (2.08 times) and 5,094 against 2,669 time
points. Its 30 samples at ss_cold took 2,001 CPU-seconds. The deck sets xmu = 0.45, which damps the
trapezoidal rule, after one mismatch sample stopped on the supply ramp (Design failures, A psrr sample
stopped on the supply ramp).

Without a guide, trapezoidal can still stop at a p1 edge. It did at ff_cold in the fault check, with OTA1's
input pair planted at minimum length (4.05 us, 6.5 cycles after the first clock edge, 12 ns after a rising
clock edge), and the bench gave no value (Design failures, A settle run stopped at a p1 edge). A settle run
that stops with "timestep too small" therefore runs once more with the gear setting at 3e-4. The rerun
writes ``settle_again.log`` beside the stopped run's ``settle.log`` in the bench's settle folder, which is
where it shows: the bench prints nothing else, since signoff reads every printed line as a figure. A second
stop, or any other failure, still fails the bench.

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
``.ci/run`` ran on a clean clone of commit ee2f781 with an empty HOME, alone on this machine's 8 cores, with
every ngspice run timed by a wrapper on the PATH (GNU time's user and system time, and the run's folder). It
ended SIGNOFF PASS for both configurations and took 52 min 38 s of wall time and 22304 CPU-seconds (22176
user, 128 system; 706 % of one core on average). The spec check of the modulator took 2813 s of it and the
fault check 293 s. The 15 whole-modulator runs started 10 minutes into the spec check, after psrr and the
held-phase benches, and ran until its end: eight runs of mod_dc side by side, then the last three with the
four of agree. A second run, on a fresh clone of commit 1b8eb7e (documents and a test case changed since)
beside the shared folder, with CI=true, took 54 min 19 s and 22344 CPU-seconds, gave every figure of the
first to its last printed digit, and ended SIGNOFF PASS for both configurations; its mod_dc runs took 923 to
1053 s of analysis time and its agree transients 836 to 936 s.

.. list-table:: CPU time by bench, CI run of commit ee2f781
   :header-rows: 1

   * - configuration, check, bench
     - ngspice runs
     - CPU time
     - notes
   * - modulator, spec, mod_dc
     - 11
     - 11124 s
     - 898 to 1105 s a run; 1001 to 1105 s for the eight that ran side by side, 898 to 912 s for the last
       three; 397884 to 434460 iterations
   * - modulator, spec, agree
     - 48
     - 3816 s
     - the four transistor runs 831 to 869 s; 44 block runs of the model's parameters 429 s
   * - modulator, spec, psrr
     - 120
     - 3064 s
     - 30 mismatch samples at each of four corners, 18.5 to 34.3 s a sample, 25.5 s on average
   * - modulator, spec, model
     - 64
     - 768 s
     - 16 block runs a corner: the settle runs at gear 370 s, the three supply-path runs a corner 299 s, the
       rest 101 s
   * - modulator, spec, settle
     - 4
     - 634 s
     - 144 to 174 s a corner
   * - modulator, spec, ota1_loop and ota2_loop
     - 104
     - 510 s
     -
   * - modulator, spec, noise
     - 12
     - 235 s
     - the settle runs 47 to 62 s a corner
   * - modulator, spec, ota1_ol, ota2_ol and bias
     - 24
     - 626 s
     -
   * - modulator, spec, clockgen and comparator
     - 8
     - 206 s
     -
   * - modulator, faults, sampling_capacitor_unit (model at four corners)
     - 64
     - 555 s
     - the settle runs 267 s, the supply-path runs 214 s
   * - modulator, faults, input_pair_minimum_length (ota1_ol at four corners)
     - 9
     - 178 s
     - the settle run at ff_cold stopped at 17 s and ran again at gear in 66 s
   * - ota1, spec, ota1_alone
     - 4
     - 7 s
     -
   * - all ngspice runs
     - 
     - 21723 s
     -
   * - the rest (packages, tests, layout, extraction, the decimator's flow and logic, signoff)
     -
     - about 580 s
     - the total less the ngspice runs

By configuration, the modulator's spec check took 20983 CPU-seconds of ngspice, its fault check 734 and
OTA1's sign-off 7. The 15 whole-modulator transients take 14511 s, two thirds of CI; psrr takes a seventh,
and the model bench with its planted fault's rerun 1323 s.

The landed tree's CI took 66.8 to 67.6 minutes and 7.5 to 7.7 hours of CPU (about 27000 s) on another
machine, on which an iteration took about 1.4 ms; on this one an iteration takes about 2.0 ms. The landed
mod_dc deck takes twice the guided one's CPU time side by side (Time), and the held-phase benches about twice
theirs (Held-phase and psrr transients), so the landed CI would need about 40000 CPU-seconds here, an
estimate that was not run. Neither aim is met: CI takes 52.6 minutes against 30, and 22304 CPU-seconds
against 12000. The 15 whole-modulator transients alone take 14511 CPU-seconds. Meeting 12000 in all would
need them at about a third of the landed deck's time, and none of the settings tried came near that within
the accuracy above: reltol = 1e-3 read x2's peak 4.3 % high against the 2 % allowed, and 2e-3 decided wrongly
(Attempts). Each Newton iteration evaluates every device through OSDI, so the time follows the iterations.

Not run
-------
CI was run once, on 8 cores; it was not run on 2 cores, where its 22304 CPU-seconds would need about 3.1 hours
against CI's 120-minute limit. The landed tree's CI was not run on this machine, so the 40000 CPU-seconds
above is an estimate from the side-by-side runs of mod_dc and of the held-phase benches. The accuracy check
against the reference was run at din = 0.5 only, at tt and ss_cold; agree's decision counts were not compared
with a reference.

Earlier decks
-------------
The sections below record the landed deck and the attempts made on it, on the schematic unless they say
otherwise, with folders under ``build/`` of those runs.

Where the time goes
~~~~~~~~~~~~~~~~~~~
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
~~~~~~~~~~~~~~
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
~~~~
The landed deck and a trimmed deck that keeps fewer vectors were run at the same time at tt:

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
   * - trimmed
     - 945 s
     - 184017
     - 78953
     - 923196
     - 0.23 GB
     - ``new_tt2``

CPU time is user plus system time. The trimmed deck differs from the landed one only in the vectors that it
keeps, so both solve the same time points and give the same figures, and it saves 1 % of the CPU time and
seven eighths of the memory. It does not reach the third of the landed CPU time that the design review asked for. That needs
about three times fewer points, which only a looser time step gives, and every looser time step stopped.

Accuracy
~~~~~~~~
Reference runs used the same deck at reltol = 1e-4 with a 1 ns maximum step, over 320 cycles with the window
at cycles 64 to 319, compared by the script of that time.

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
start-up time (3.6341 us). The trimmed deck solves the same points as the landed one (``new_tt2`` and
``landed_tt2``), so the landed row holds for it. At tt the integrator peaks agree within 2 %. The decisions do not agree bit for bit,
even for the landed deck. Sampled at each rising clock edge, x2 of the landed deck drifts away from the
reference by a growing amount (0.85 mV within the first 32 cycles, 9.1 mV by cycle 127, and x1 by
0.28 mV), until a decision near zero flips at cycle 137, where the reference reads x2 = -1.16 mV. At din = 0.5
the loop repeats a short pattern, so a small difference in integrator charge moves the cycles at which
x2 comes close to zero. Whether the reference itself has converged was not checked with a tighter run.

At ss_cold the trimmed deck (run ``new_ss_cold``, 1624 s of CPU, 302294 accepted and 139984 rejected points)
and its reference (``dc_ref.ss_cold``, 2387 s) part during start-up, at cycle 7, where x2 differs by 0.6 V.
Both read a density of 0.5 and a start-up of 126.09 us, but the x1 peak in the window differs by 14.6 %, so
the deck misses the 2 % accuracy aim at ss_cold.

Supply resistance and the extracted OTA1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Because every stop named node vdd, the 1 Ohm bench resistance between the supply source and vdd was lowered to
1 mOhm in a scratch copy of the trimmed deck. With the landed tolerances it ran through at tt in 985 s of CPU,
with the same figures (density 0.5, start-up 3.63 us, 0.530 mW). With reltol = 1e-3 it stopped at 45.4 us
with trouble at node vdd as before. Neither was run beside the landed deck. The supply resistance is
therefore not the cause.

The extracted OTA1
~~~~~~~~~~~~~~~~~~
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
~~~~~~~~~~~~~~~
The agree bench runs the circuit, tolerances and time step of mod_dc (the shared ``benches/modulator_dc.inc``)
at din = 0.3 and keeps five vectors. Its run at tt (``build/agree/tt``, OTA1 extracted) took 1173 s of CPU
(user time of the whole command), with 168759 accepted and 67777 rejected points, 848970 iterations and
0.12 GB of memory, and read density_diff = 0. mod_dc at tt and din = 0.5 was run beside it from the same commit (``build/agree/mod_dc_tt``)
and took 1152 s, with 167373 accepted and 67667 rejected points, and the figures of ``reduced_tt`` above. The
two decks differ only in din and in the vectors they keep, so the 2 % between them comes from the input.

