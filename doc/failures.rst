Design failures
===============

Each note gives what failed, its cause and the fix. Every figure is from a schematic simulation: the bench
named, run by ``signoff sim signoff/modulator.toml BENCH`` at the corner given, or a scratch deck of the same
schematics where the note says so.

Comparator hysteresis from the set-reset latch
----------------------------------------------
Alternating inputs of plus and minus 1 mV stuck at one output in the first comparator. The NAND inputs of
the set-reset latch loaded the StrongARM outputs by an amount that depended on the stored state, which gave
more than 1 mV of hysteresis. Two inverters now buffer each StrongARM output before the NAND latch, and
repeated inputs of 10 uV decide correctly at tt, ss_cold and ff_cold.

Output-stage gain near 60 dB
----------------------------
Without cascodes on the second-stage NMOS sinks, the DC gain of both OTAs stopped near 60 dB, because the
NMOS Early voltage of this kit is only 3 to 5 V. Each sink now has an NMOS cascode with its gate on vcm. The
ota1_ol and ota2_ol benches read 65.1 and 65.9 dB at ss_hot.

Long-channel transmission gates
-------------------------------
The plan made the signal and vcm switches long-channel transmission gates, whose thresholds are lower in this
kit (0.24 V and -0.42 V at L = 10 um, ss_cold, from a scratch sweep). Their resistance per gate area is far worse, though: a 10/10 um
gate is about 17 kOhm at ss_cold, so the 5 kOhm path of sc1 would have needed tens of pF of gate. The
resistance-area product is lowest at L = 0.2 to 0.3 um, and the transmission gates use L = 0.3 um. The
switch_ron bench reads a 2.1 kOhm path for sc1 and 3.7 kOhm for sc2 at ss_cold.

Positive common-mode loop in the bench's dc path
------------------------------------------------
The first AC benches held each summing node at vcmi - vcm above its own output through an inductor. That ties
the input common mode to the output common mode at dc, which with the tail and the local loop forms a positive
common-mode loop, and the operating point came out with both outputs at 0 V. The dc path now sets each
summing node to vcmi plus half the output difference, so it closes the differential loop only.

Operating points of the held benches
------------------------------------
The held-phase benches often failed to find an operating point (gmin, source stepping and the transient
fallback all failed). The comparator's set-reset latch, held with both inputs high, has a metastable dc
solution. Its outputs are now tipped one way through 1 MOhm in the benches, and every node has a 1e10 Ohm
shunt. The loop bench and `benches/retry.py`, which runs the psrr, noise and open-loop decks, try a failed
run again with another shunt or gmin, and say so in the log. One psrr sample (ss_cold, sample 27) still
finds no operating point.

Comparator latch flip and time-step failures in mod_dc
------------------------------------------------------
With reltol = 1e-3 the whole-modulator run stopped with "timestep too small" at p1 edges, at times that
moved with every other setting. A raised charge tolerance let the comparator latch flip between two time
points, which a scratch run of the clock generator and comparator at reltol = 1e-4 with 0.05 ns steps showed
to be numerical. The bench now runs gear
integration at reltol = 3e-4 with a 5 ns step limit.

Start-up read through switching glitches
----------------------------------------
The first start-up figure was 126 us at tt, nearly the whole run, because the output common modes jump by up
to 116 mV for a few ns at each phase edge. The figure now reads the common modes just before each clock edge,
where the switched-capacitor outputs have settled, and continuously before the clock starts. It reads 3.8 us
at tt for din = 0.5.

Held-phase noise
----------------
The first noise estimate was 660 uV. With the switches held, the summing nodes integrate their own leakage
noise on Ci1, which gives a 1/f-squared spectrum that the sampled circuit does not have. The in-band term now
drives the summing nodes through large capacitors, which leaves OTA1's own input noise, and the sampled terms
are read across the two sampling capacitors from 10 kHz up.

Capacitively coupled common-mode loops
--------------------------------------
In a held phase the switched-capacitor CMFB reaches its sink gates only through capacitors, so its return
ratio rises from dc, and at ff_cold it was 0.88 at 10 Hz. The sign and magnitude of a return ratio are now
read where it peaks, which is 10 Hz for the differential loop and mid-band for the common-mode loops.

OTA2 common-mode margin at ff_cold
----------------------------------
The ota2_loop bench reads 44.87 degrees for OTA2's local common-mode loop in p1 at ff_cold, against the 45 of
the ota2_cm_pm row; OTA1 reads 46.75 degrees there. A capacitor from the steering node to vdd (0.2 pF, then
0.5 pF) or to vss (0.2 pF) slowed the local loop but took the CMFB loop's margin down to 44.9, 38.5 and 44.95
degrees, so none was kept. The row stays open. The next attempt is a lower local-loop gain (fewer steered load
fingers) with the CMFB divider capacitor retuned.

PSRR operating point at ss_cold
-------------------------------
Mismatch sample 27 at ss_cold found no operating point in the held-phase AC bench with any shunt or gmin, so a
retry ladder measured different samples with different circuits. A transient of that sample from the supply
ramp with the real clock (``benches/psrr.sp``) settles to one state: x1 common mode 0.628 V and 1.4 mV
differential, with 61.6 dB (``signoff sim signoff/modulator.toml psrr --samples 30``, schematic), so the circuit
has no second state there and the failure was the solver's. The
bench now reaches the integrating phase from the ramp with six clock cycles, holds it, and reads the 1 MHz tone
on the rail and on the references by a least-squares fit over whole periods, the same way for every sample.
At tt it reads 69.20 dB at reltol = 3e-4 and at 1e-5.

PSRR and the held x1 level
--------------------------
A first version of the transient bench held x1 at 0.15 V differential and read 59 to 62 dB, against 69 dB
with x1 near zero, because the supply gain rises with the output's offset from its common mode. The
comparator decisions in the bench now alternate and end so that x1 is held near zero, the mid-scale state of
the old AC bench. The lower figure away from mid-scale is not a row and is not measured by CI.

Held-phase operating points by retry
------------------------------------
The held-phase decks searched their operating point by gmin and source stepping, and a failed run was tried
again with another shunt or gmin, so different corners and samples were measured by different circuits. Each
held deck now follows a transient from the supply ramp with the real clock into its held phase (sixteen cycles
with v alternating, so x1 ends near zero), takes every node voltage at its end as a .nodeset, and finds its
operating point by direct iteration from there. gmin and source stepping are switched off, and a log that shows
any fallback fails the bench. ota1_ol, ota2_ol, noise and both loop benches converge this way at tt, ss_cold,
ss_hot and ff_cold.

Sampled noise twice the kT/C estimate
-------------------------------------
The sampled part of the noise estimate read 14.9 uV at ss_hot against 8.8 uV for 2kT/Cs1 in each phase. The
per-source split of the noise bench showed that the noise across Cs1 in p2 was 148 uV, of which about 120 uV
came from OTA1. The cascode devices gave as much as the input pair, because Cc holds the cascode sources at
high frequency and their noise current then reaches the first-stage output whole. OTA1 and the integrator 1
capacitors were doubled, Cc raised to 3 pF and the input pair widened to 100/4 um. The estimate is 11.6 uV at
ss_hot.

Long input pair and OTA1's p1 margin
------------------------------------
A longer OTA1 input pair (75/6 um, for flicker noise) took the differential margin in p1 at ff_cold from
79 to 26 deg, with the crossover moved from 68 to 104 MHz and the return ratio flattening above 30 MHz. The
pair stays at L = 4 um and was widened instead.

Common-mode margins of both OTAs
--------------------------------
With wire-load estimates inside the OTAs, OTA1's local common-mode loop read 45.6 deg in p1 at ff_cold and
OTA2's 48.2 deg, with the switched-capacitor CMFB loop crossing at nearly the same frequency (4.5 to 5.9 MHz),
so a capacitor that slowed one loop took margin from the other. The sense devices of the local loop loaded gp
and gn with 8/2 um gates. Shorter sense devices of the same W/L (OTA1 4/0.5 um, OTA2 2/0.5 um) and a larger Cc
(OTA1 3 pF, OTA2 0.75 pF) lowered both crossovers together, and the worst common-mode margin at ff_cold is now
58.6 deg for OTA1 and 58.3 deg for OTA2.

Device totals in the noise summary
----------------------------------
ngspice's integrated noise summary prints a total for each device next to its sources. For the kit's MOS and
rppd models these totals are not the sum of the sources, and their sum exceeded the circuit total twenty
times over. The per-source input noise values repeat the output noise. The noise bench therefore reads the
sources alone, checks that they add up to the circuit total, and splits the in-band input noise by each
source's share of the output noise.

Held state taken during start-up at ss_cold
-------------------------------------------
With wire-load estimates on the clock phases, ota1_ol found no operating point at ss_cold. Its held deck took
the node voltages six cycles after the supply ramp, while the output common mode of OTA2 was still moving
(0.28 V and 0.33 V on x2p and x2n, and falling), and direct iteration from that state diverged. The same deck
on the cells without the clock wire loads started from x2 at 0.89 V and 0.75 V and converged, so the
six-cycle state was near the edge for both. The held decks now run sixteen cycles before the hold, and
ota1_ol converges at ss_cold with the clock wire loads (65.87 dB, ``signoff sim signoff/modulator.toml
ota1_ol --corner ss_cold``, schematic). The longer run alone did not remove the cause, which was a drift of x2
set by the bench logic for v (the note on the held operating point far from the settled state, below).

Looser tolerances stop the modulator transient
----------------------------------------------
Every setting of mod_dc looser than gear at reltol = 3e-4 and trtol = 7 stopped with "timestep too small"
and trouble at node vdd, 2 to 50 us into the run. The settings tried were reltol = 1e-3 (with trtol 7 or
20, gear or trapezoidal), and reltol = 3e-4 with trtol = 10 or 20 and a 5 or 20 ns maximum step, at tt and
ss_cold with din = 0.5 on the schematic. Raising gmin to 1e-10, pivrel to 1e-2, a shunt of 1e9 to 1e12 Ohm
on every node, KLU, and ideal resistors in place of the rppd resistors moved the stop but did not remove it.

With ``set ngdebug`` ngspice reports node vdd as NaN. A passive Verilog-A monitor placed on all 259 nets of
the flattened netlist, which adds no current and leaves the time points unchanged, printed every Newton
iterate outside -3 to 3 V, and showed the sequence at the stop of the reproducer (tt, reltol = 1e-3,
7.09143 us):

1. The last accepted point lies 13 ns after a rising clock edge, with p1 still low. The next step, 0.66 ns
   long, jumps the rising edge of p1, where the comparator starts to evaluate.
2. The first Newton update puts the comparator's latch, drain and tail nodes at -15 to +9 V. Within five
   iterations q and dout reach 461 V and vdd 38 V, and the whole circuit then grows a hundred to a thousand
   times an iteration, until an iterate near 1e7 V makes the PSP source-junction current of OTA2's trim
   device NaN. The kit's PSP and r3_cmc models have no ``$limit``, so nothing bounds a Newton update.
3. ngspice starts each retry from the last iterate of the failed attempt, so every smaller step evaluates
   NaN in its first iteration, and the step shrinks until the run stops.

An iteration that diverges without an overflow can come back, so the stop is a matter of chance once such
steps are frequent. Over the first 7.2 us, the landed tolerances had 5 steps with an iterate beyond 3 V (the
largest 6 V), reltol = 1e-3 had 188 (36 beyond 10 V), and reltol = 1e-3 with trtol = 20 had 236. The default
charge tolerance of 1e-14 C is ten times the charge of the comparator's and the clock generator's small nodes,
so the truncation error test does not follow their edges. chgtol = 1e-16 put 151 points on the p1 edge where
the default put 24, and cut such steps to 2 at reltol = 1e-3, but the full deck at reltol = 1e-3 and trtol =
20 with it still stopped (39.1 us at tt, 32.9 us at ss_cold), and it doubles the points a microsecond, which
takes away most of the saving. These were scratch runs of mod_dc and of a reproducer cut from it at 7.2 us,
whose folders were not kept. ngspice raises any itl4 below 100 to 100, so itl4 trials change nothing.

No cell or bench change was found that keeps the Newton iterates bounded on a long step. A fix needs Newton
limiting in the device models or a retry from the last accepted solution, both in the kit or the simulator.
The deck now keeps every step short where the p1 driver chain switches instead (the next note).

Looser tolerances stop at the p1 driver chain
---------------------------------------------
A breakpoint 1 ns ahead of each p1 edge let trapezoidal integration at reltol = 1e-3 run 40 cycles at every
sign-off corner, but full runs still stopped. ngspice cuts the step after a breakpoint to a tenth of the way to
the next one and then doubles it each point, so 1 ns after the breakpoint the step was 0.25 to 0.5 ns again.
The last points of a stopped run at tt (reltol = 5e-4) showed p1stage1 moving from 0.03 to 0.35 V in one
accepted 256 ps step, 0.3 ns before p1 crossed mid-supply, and the next step jumping the rest of the chain.
Every stop of the guided runs fell within 0.6 ns before or 0.4 ns after mid-swing of p1, at either edge, and the
step there decided whether a run went through: the same deck passed or stopped as the breakpoint moved by a
few picoseconds. With two breakpoints an edge (0.3 ns before the chain starts and at mid-swing of p1), 11 of
the 19 runs of the sign-off corners and crossings stopped at reltol = 1e-3 (with the resized drivers of the
next note), and at 5e-4 with the landed drivers three of the first ten stopped before the set was cut short.

The guide now places six breakpoints an edge, evenly from 0.3 ns before the chain starts to 0.3 ns after p1
crosses mid-supply, so that no step inside that window exceeds about 0.1 ns, and the deck integrates with
trapezoidal at reltol = 5e-4. All 19 runs of mod_dc at the sign-off corners and the crossings went through
(Simulation cost, Time-step guide). reltol = 1e-3 is not used: against the reference at tt it read x2's
peak 4.3 % high, and 2e-3 let the comparator decide wrongly (x1's peak 17 to 37 % high).

Slower phase-line drivers and the supply ramp
---------------------------------------------
The phase-line drivers were resized to their loads (an eighth of the width on p1, p2, p2d and p2db, a quarter
on p1b, p2b, p1d and p1db), which kept every clock generator row (shortest gap 2.83 ns at ff_cold, edges at
most 0.78 ns) and took 12.5 % of the Newton iterations from a 40-cycle run at the landed setting. Under the
guided trapezoidal setting it saved 5.5 % of the points and no iterations, and the gear setting at reltol =
3e-4, which had never stopped with the landed drivers, stopped on the supply ramp at ss_cold with din =
-0.5 (0.758 us, node vdd) three times, in the guide's first run of the deck. The landed drivers are kept
(Simulation cost, Phase-line drivers).

A settle run stopped at a p1 edge
---------------------------------
The held-phase benches took their settle run to trapezoidal integration at reltol = 5e-4 with no time-step
guide, on the reasoning that no decision starts at a p1 edge while the comparator is held in reset. Under the
fault check, with OTA1's input pair planted at minimum length, ota1_ol's settle run at ff_cold stopped at
4.05 us (timestep 1.25e-20 s, node vdd), 12 ns after a rising clock edge, near the rise of p1 (9.5 ns
after the edge at ff_cold in mod_dc); the bench gave no value, so the check could not show the gain row failing, and CI failed. The same
run at gear and reltol = 3e-4 went through (dc gain 67.7 dB at ff_cold for the faulted OTA1, extracted from
the patched layout, in ``signoff sim`` of ota1_ol on a patched copy). A settle run
that stops with "timestep too small" now runs once more at the gear setting (Simulation cost, Held-phase and
psrr transients); ``tests/test_held.py`` holds the rerun, the second stop and the other failures.

Held operating point at ss_cold
-------------------------------
The bias bench, which takes its operating point from a transient that reaches the held phase, found no
operating point at ss_cold in either phase: ngspice fell back to a transient operating point, which stopped
with "timestep too small" at node vdd. The ota1_ol bench of the same flow failed at ss_cold on the same cells
(run bias_ss_cold, bias_p2_ss_cold and ota1_ol_ss_cold under build/simcost). The cause was in the bench
logic of the held decks, and the notes on the held operating point below give it with its fix.

OTA1 output common mode in p1 at ss_cold
----------------------------------------
In the reference run of mod_dc at ss_cold (din = 0.5, reltol = 1e-4 with a 1 ns step, schematic, run
dc_ref.ss_cold under build/simcost), the output common mode of OTA1 sat 74 to 98 mV above vcm at the end of
every p1 to the end of the run, and within 6 mV of it at the end of p2. OTA2's sat 17 to 20 mV above.
startup_us therefore reads 126.09 us against the 20 us row, and the mod_dc deck itself reads the same
(run new_ss_cold). At tt both read 3.63 us. Those runs had OTA1's drivers at 0.5 um and Cc at 3 pF, where the
differential loop of OTA1 had almost no margin at its last unity crossing (the note on the phase margin read at
the first crossing only, below). With the drivers at 0.8 um, Cc at 3.7 pF and OTA1 extracted, mod_dc at
ss_cold with din = 0.5 reads a start-up of 6.17 us and a density error of 0 (a ``signoff sim`` run of the
deck with the supply decoupling described below).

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
200 MHz, rises above one again and last crosses it near 224 MHz with about -12 deg. The bench then read the
first crossing only. The extracted wiring lifts the ratio just above one through that range, so only the
last crossing is left. No layout change was made for it, because trials on the extracted netlist moved the
margin both ways (2.2 deg without the wiring of gp and gn, 80.4 deg without that of sp and sn). The cause is
the flat return ratio of the compensation network, which the note on OTA1's cascode compensation below
describes with its fix.

Supply rejection lost to unequal routing
----------------------------------------
With each net on a track in the order of first use, the psrr bench read 43.23 dB worst of 5 samples at
ss_hot on the extracted OTA1, where the schematic reads 52.79 dB for the same samples
(``build/layout-runs/psrr.ss_hot`` and ``psrr.ss_hot.schematic``). The two halves had different
neighbours, so gp had 20.5 fF to vdd and 25.5 fF to pcas against 15.0 fF and 16.9 fF on gn. Splitting every
wiring capacitor equally between a net pair and its mirror restored 52.08 dB (``try/psrr_mirrored``). The
tracks of each pair are now mirrored about the shared nets, with vss tracks beside them, and the bench reads
48.46 dB at ss_hot and 59.31 dB at ff_cold (``psrr.ss_hot.v2``, ``psrr.ff_cold.v2``).

Bias bench probes lost on the extracted OTA1
--------------------------------------------
The bias bench read OTA1's cascodes by their schematic names (xcas_p and xcas_n). The extracted OTA1 splits
each cascode into 32 single-finger devices named X0, X1 and so on, so those names no longer existed, and the
deck's labels (such as xbias.xref_cas in an echo line) were read by the probe check as lost nets, which
stopped the bench before ngspice ran (``signoff sim signoff/modulator.toml bias --corner ss_cold``, run
bias_ss_cold_before under build/biasfix). bias.py now finds every device of each cascode in the simulated
netlist by its drain, gate, source and model, writes one probe for each, and fails when a cascode has none.
The labels name devices with slashes (xota1/x0), which the probe check does not read as nets.

Held operating point far from the settled state
-----------------------------------------------
With the probes fixed, the bias bench still found no operating point in p1, at tt as well as at ss_cold.
Direct iteration from the settled state went to NaN and ngspice fell back to a transient operating point
(runs bias_tt and bias_ss_cold under build/biasfix, OTA1 extracted). The output common modes at the end of
the settling transient were close to vcm (OTA1 17 mV and OTA2 11 mV above at tt, 32 mV and 20 mV above at
ss_cold). OTA2's differential output was not: x2p and x2n sat at 0.916 V and 0.306 V at tt (0.819 V and
0.422 V at ss_cold). The dc paths of the held deck close each integrator differentially, so its operating
point has both integrators at zero. Allowing source stepping in a scratch copy of the tt deck reached that
point, with x2p and x2n both at 0.614 V and the summing nodes at vcmi (scratch run diag_gmin). The settled
state was therefore about 0.3 V from the solution on each of OTA2's outputs. The cause was the bench logic
for v, which alternated from -1 in every cycle. x1 then returned to zero after each pair of cycles, but sat
at one step of a1 in half the cycles, which x2 integrated to a drift of one step a pair. v now runs in groups
of four (-1, +1, +1, -1, and the last group reversed so that v ends at +1 as before), which returns both
integrators to zero after each group. The change is in the bench logic shared by every held deck.

Bench decisions inside p2 at ss_hot
-----------------------------------
With the grouped decisions, the bias bench still found no operating point at ss_hot, where x1 and x2 ended
the transient at -0.102 V and -0.603 V. Cycle by cycle, x1 stepped by about 0.09 V in every p1 in which v
changed, and not otherwise (scratch transient traj_ss_hot under build/biasfix). The bench logic changed v
5 ns after the rising clock edge, while at ss_hot p2 falls 8.5 ns and p2d 13.5 ns after it (scratch
transient clk_ss_hot), so the reference switches integrated part of the new decision. In the modulator the
comparator is clocked by p1 and cannot change q before p2d has fallen. The bench now changes v a quarter
period after the edge, and at ss_hot x1 and x2 end at -0.3 mV and -1.4 mV (run bias_ss_hot).
The psrr deck has its own bench logic with the same 5 ns decision time. It was not changed and not run again.

Phase margin read at the first crossing only
--------------------------------------------
``phase_margin`` in ``benches/loopgain.py`` took the margin where the return ratio first fell below one. OTA1's
return ratio in p1 stays within about 1 dB of one from 40 to 200 MHz and crosses one again near 200 MHz, so
the schematic read 89.4 deg at ff_cold while its last crossing had about 0 deg. The function now reads the
margin at every crossing of one and returns the worst, with a leading crossing below the peak judged by its
lead. Recomputed from the return ratios of the earlier schematic runs (``build/otas/ota1_loop_CORNER``), dm
in p1 reads 1.55 deg at tt, -15.95 deg at ss_cold, -1.90 deg at ss_hot and 0.36 deg at ff_cold. The same
tables give OTA2 93.1 deg worst (ff_cold, p2) and leave every common-mode margin unchanged, since those loops
cross one once.

Flat return ratio of OTA1's cascode compensation
------------------------------------------------
Between its crossover and about 200 MHz, OTA1's return ratio stayed near one instead of falling. The Cc
current reaches gp through the cascode, so above gm_cas/(Cc + C_sp) (about 55 MHz at ff_cold, with a
cascode gm of 1.18 mS and 0.85 mS in the input device) the feedback path of the second stage stops
integrating and the gp node and the output form a lightly damped pole pair. An ideal current buffer in
place of the cascode gave 65.5 deg with a clean roll-off (scratch deck), which places the fault in the
cascode path and not in the output load.

Because the margin was needed on the extracted netlist, the trials were run in a scratch harness that puts
an edited OTA1 (the extracted netlist with scaled units, or the schematic) into the p1 and p2 decks of the
earlier ota1_loop runs and evaluates Tian's ratio with the bench's own functions. It reproduces 40.71 deg
for the extracted OTA1 at ff_cold. Figures below are from that harness unless a run folder is named.

.. list-table:: Attempts, dm margin in p1, extracted OTA1
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Change
     - ff_cold
     - ss_cold
     - tt
     - ss_hot
   * - none
     - 40.7
     - 28.6
     - 89.3
     - 94.4
   * - drivers at L = 0.7 um
     - 63.0
     - 86.0
     - 79.0
     - 87.1
   * - drivers at L = 0.7 um, Cc of 3.7 pF
     - 82.2
     - 95.2
     - 91.0
     - 95.0
   * - drivers at L = 0.8 um, Cc of 3.7 pF (drawn)
     - 77.0
     - 92.0
     - 87.0
     - 92.1

The first three rows scale the units of the earlier extraction, and the last row is the extraction of the
drawn layout. On the schematic, a cascode of twice the width gave 86.2 deg at ff_cold but 6.5 deg at
ss_cold, and an ideal boost of the cascode gm by 1 mS gave -18.2 deg at ff_cold, since both move the pole
pair onto the crossover. A narrower, longer input device (50/8 um) lowered the gain without moving the
high-frequency ratio. Longer drivers add gate load on gp, which damps the pair, and a larger Cc lowers the
crossover away from it and lowers the sampled noise of the first stage. The schematic of the drawn sizes
reads 87.1, 96.4, 92.7 and 95.2 deg (ff_cold, ss_cold, tt, ss_hot, worst of both phases).

The first redraw used a Cc unit of 20 um. The cmim PCell insets its TopMetal1 by 0.55 um at that side (0.3
um at 18.245 um), so the top-plate tabs missed the plates. LVS lost the top plates of cc and DRC found 12
TopMetal1 spacing errors (``signoff run signoff/ota1.toml``). The unit is now 20.3 um, where the inset is
0.07 um. Drivers at L = 0.9 um damped the schematic further, but the ota1_alone operating point at ff_cold
then failed (gmin and source stepping and the transient fallback), so the drivers are at 0.8 um.

The extraction of the drawn OTA1 is taken from ``build/ota1pm/settle_ss_hot``. At ss_hot the ota1_loop bench
gives the same 92.06 deg in p1 and 91.91 deg worst (``build/ota1pm/ota1_loop_ss_hot``). The other corners
could not be run on the bench (see the next note). The return ratio still has a shelf at about -1 dB
between the crossover and 100 MHz, and its gain margin in p1 is 5.1 to 6.0 dB extracted and 3.0 to 4.1 dB
on the schematic, so it does not fall 6 dB below one after the crossover. That needs a cascode gm several
times the input device's, which this input pair (sized for flicker noise) and its current do not allow.

Held benches without an operating point after sixteen cycles
------------------------------------------------------------
With sixteen clock cycles before the hold, the held-phase benches find no operating point at several
corners. ota1_loop fails at ff_cold and tt on the schematic and on the extracted OTA1
(``build/ota1pm/ota1_sch_ff``, ``ota1_ext_ff``, ``ota1_ext_tt``) and, with the sizes above, at ss_cold
(``ota1_loop_ss_cold``). ota2_loop fails at ff_cold (``ota2_ff``), and noise at ff_cold
(``noise_ff_cold``). The settled state has the second integrator's outputs at 0.91 and 0.31 V (tt), against
0.75 and 0.52 V after six cycles. The held ac deck stops with "Transient op failed", and a scratch copy
with gmin and source stepping allowed found no operating point either. A feedback pattern of 1, -1, -1, 1 in
place of the alternation was tried on ``benches/held.inc`` (and reverted), and it left the second
integrator at 1.13 and 0.08 V at ff_cold, so the walk is not set by the first integrator alone. It is not
fixed here, so the margins above at ff_cold, ss_cold and tt come from the scratch harness on the six-cycle
states. At ss_hot the bench runs, and it agrees with the harness. ota2_loop at ss_hot reads 94.55 deg and
66.61 deg of common-mode margin with the worst-crossing reading (``build/ota1pm/ota2_loop_ss_hot``).

mod_dc stopped on the supply ramp at ss_cold
--------------------------------------------
With the final cells and OTA1 extracted, mod_dc at ss_cold with din = 0.5 stopped 0.757 us into the supply
ramp with "timestep too small" at node vdd, in the full sign-off run and again alone. A run of the same deck
that saved every node up to that instant showed the comparator's output latch and the DAC logic of both
integrators resolving from mid-rail levels as the supply rose. The bench supply had no decoupling, so the
latch current went straight into vdd through the 1 Ohm source resistance. A 100 pF decoupling capacitor on
vdd, which any analog rail on the chip has, took the run past that point.

mod_dc past its time-out with OTA1 extracted
--------------------------------------------
The extracted OTA1 has one device for each finger (372 devices, against 64 instances in the schematic), and
mod_dc took about 36 minutes of CPU for each run, so every run of the full sign-off passed the bench's
40-minute time-out on a loaded machine and gave no value. The time-out is now 100 minutes. The benches now
simulate Magic's netlist with the parallel fingers of each transistor merged (55 transistors, by
``layout/reduce.py``), and one run of mod_dc at tt takes 1063 s of CPU (``doc/simulation_cost.rst``).

Circuit fault lost with the extracted OTA1
------------------------------------------
The planted circuit fault removed l= from OTA1's input devices in the schematic. Once the modulator benches
simulate the extracted OTA1, the patched schematic is no longer simulated, and the fault check stopped with
an error (a device with no length) instead of a failing row. The fault now sets the input pair to the kit's
minimum length in both the schematic and the layout script, and the layout is rebuilt before the check.
With it, the extracted OTA1 reads 58.83 dB of DC gain at ss_hot against the 60 dB row
(``signoff sim signoff/modulator.toml ota1_ol --corner ss_hot`` on a patched copy).

Cascode headroom lost at fast and hot
-------------------------------------
The first run of ``make crossings`` found it. The bias bench reads a negative headroom at both fast and hot crossings (-122.3 mV at x_fast_hot_low and
-119.5 mV at x_fast_wcs, set by the nbias2 replica cascode), while the least figure of the four sign-off
corners is 5.4 mV (reference cascode, ss_hot). Every cascode in the bench is stacked on a device whose gate
voltage sets the room for both, and at ff and 85 C that gate voltage is smaller than the two saturation
voltages together. The table gives Vds - Vdsat of each cascode and of the device below it, from
``signoff sim`` of the bias bench at each corner with the present cells (OTA1 extracted, the rest schematic).
The static load is that of OTA2, whose devices carry their schematic names.

.. list-table:: Headroom in mV, cascode and the device below it
   :header-rows: 1

   * - Corner
     - Reference cascode
     - xref
     - Sum
     - nbias2 cascode
     - nbias2 sink
     - Sum
     - OTA2 pcas cascode
     - OTA2 static load
     - Sum
   * - tt
     - 30.4
     - 15.8
     - 46.2
     - 28.3
     - 46.5
     - 74.8
     - 45.0
     - 78.7
     - 123.7
   * - ss_cold
     - 135.7
     - 16.2
     - 151.9
     - 206.1
     - 0.6
     - 206.7
     - 132.2
     - 112.8
     - 245.0
   * - ss_hot
     - 5.4
     - 8.1
     - 13.5
     - 45.3
     - 8.9
     - 54.2
     - 30.3
     - 71.3
     - 101.6
   * - ff_cold
     - 65.2
     - 21.6
     - 86.8
     - 22.0
     - 83.6
     - 105.6
     - 58.3
     - 91.6
     - 149.9
   * - x_slow_cold
     - 147.0
     - 5.1
     - 152.1
     - 202.9
     - 3.2
     - 206.1
     - 160.5
     - 101.1
     - 261.6
   * - x_slow_bcs
     - 158.4
     - -6.0
     - 152.4
     - 199.2
     - 6.1
     - 205.3
     - 189.9
     - 88.9
     - 278.8
   * - x_fast_hot_low
     - -72.3
     - 19.7
     - -52.6
     - -122.3
     - 64.3
     - -58.0
     - -52.1
     - 48.1
     - -4.0
   * - x_fast_wcs
     - -82.0
     - 28.8
     - -53.2
     - -119.5
     - 63.3
     - -56.2
     - -92.5
     - 66.8
     - -25.7

A negative sum means that no split of the available voltage keeps both devices saturated. Resizing can
only move headroom between the two, and the split also moves by 200 mV or more from cold to hot, because
the cascode gate drops (a resistor drop for the reference and pcas cascodes, vcm for the nbias2 cascode) do
not follow the thresholds. Scratch operating points of the bias bench's own deck, with the bias cell edited
and the eight corners run, showed the cost of each move:

- Shortening xrcas to 12 um brings the reference cascode to -20.5 mV at x_fast_wcs, but xref then runs
  30 to 55 mV below saturation at every corner. The mirrored currents follow, so pcas_ua rises from 5.15 to
  5.58 uA at ss_cold, and pbias_ua falls from 4.41 to 3.23 uA, because the pbias cascode hangs on the same
  gate and starves its sink. At 7 um the reference cascode reaches +3.5 mV, with pcas_ua 17 % high and
  pbias_ua 37 % low at ss_cold.
- A wider reference cascode (128/0.5 um) lowers its Vdsat by only 4 mV at 85 C, so the sum at x_fast_wcs
  stays near -50 mV.
- The nbias2 cascode cannot reach 0 mV with its gate on vcm. A narrower cascode raises its Vgs, but the same
  step lowers the sink's drain at cold. At 1/0.3 um it reads -103.5 mV at x_fast_hot_low while the sink's
  drain at ss_cold falls to 89 mV. At 0.5/0.5 um it reads -104.8 mV with the sink's drain at 54 mV. Wider
  devices read worse.
- For the pcas cascodes the sum is -4.0 mV at x_fast_hot_low and -25.7 mV at x_fast_wcs, so tens of mV of
  cascode headroom there put the static loads 30 to 60 mV into triode at those corners, and a fixed resistor
  drop carries that loss to every corner.

No change to the bias cell met the figure, and the cell is unchanged. A fix needs a larger gate voltage on
the lower devices at ff and 85 C (the reference and sink geometries follow those of the OTAs) or a gate for
the nbias2 replica cascode that is made from its own sink, which the bias bench does not accept as a
cascode on vcm. The figure at the crossings stays open.

Three later attempts went beyond the bias cell. Each ran the bias bench at the eight corners (the four of the
sign-off and the four crossings) on a scratch copy of the project with OTA1 as its schematic, and the block
benches that the change could move at their worst corner with OTA1 extracted, one ``signoff sim
signoff/modulator.toml BENCH --corner CORNER -j 1`` run each. None was kept; the cells are those of the
landed design.

1. Less load degeneration. The static and steered loads of both OTAs on half their resistance, with the
   pbias and nbias2 replicas alike. The cascodes read worse: -85.6 mV (OTA1) and -78.2 mV (OTA2) at
   x_fast_hot_low, -121.2 and -113.1 mV at x_fast_wcs. The local loop holds the first-stage outputs where
   the steered loads supply what the static loads do not, and with less degeneration the static loads carry
   more, so the outputs rose: the drivers' gate drive fell from 0.394 to 0.356 V at x_fast_hot_low, and
   with it the room above the outputs.
2. A new bias scheme. The reference became two stacked diodes (a 8/0.5 um diode over xref, with no
   resistor and no reference cascode), which gives the pbias cascode a gate that follows the thresholds
   and puts its sink at the reference's own drain voltage; the pbias sink took 35 % of iref (6.2/8 um), so
   the steered loads carry about half of the load current and the drivers' gate drive rises; pcas came from
   a 1/0.3 um diode under one rppd, so the load gets its degeneration drop plus a gate-drive step that grows
   with temperature as the load's saturation voltage does; the nbias2 replica became a diode fed by two
   load fingers, which held the output common modes within 18 mV of vcm; OTA2's cascodes went to twice
   OTA1's current density. Every cascode of the bias bench then read at least 0 mV at all eight corners
   (least 1.05 mV, OTA2's cascode at x_fast_wcs, and 4.47 mV for OTA1's there). But OTA1 settled in
   106.02 ns at ss_hot against the 100 ns row (81.56 ns in the landed design) and 92.82 ns at ss_cold, and
   its gain at ss_hot fell to 62.85 dB. Its input pair kept 10 mV of headroom at ss_hot. The other runs met
   their rows: ota1_pm 86.13 deg and ota1_cm_pm 63.52 deg, ota2_pm 95.83 deg and ota2_cm_pm 58.08 deg at
   ff_cold; psrr at ss_cold 45.82 dB worst of 30 samples.
3. The same scheme with the pbias sink at 6.6 um, pcas from a 0.8/0.3 um diode under an rppd of 0.6 um
   width, and OTA2's drivers and their replica at three quarters width. OTA2's cascodes then kept 35.0 and
   17.4 mV at the two fast crossings, but OTA1's read 7.23 mV at x_fast_hot_low and -11.31 mV at
   x_fast_wcs, and OTA1 still settled in 102.64 ns at ss_hot (94.71 ns at ss_cold), with its gain at
   65.22 dB.

The analysis behind the three: OTA1's first-stage outputs sit at vdd minus the drivers' gate drive, which
the local loop copies from a replica of the drivers, so they follow the pmos threshold. At x_fast_hot_low
the landed operating point stacks 0.093 V of degeneration, 0.168 V and 0.141 V of load and cascode
saturation voltage above the outputs, and the input pair's 0.167 V on a tail node of 0.428 V (vcmi 0.7 V
less the pair's 0.272 V of gate drive) below them, so the outputs may lie between 0.595 and 0.679 V with
no margin at all. At ss_hot the settling row needs them at about 0.57 V or more (0.574 V in the landed
design reads 81.56 ns, 0.557 V in attempt 3 reads 102.64 ns and 0.541 V in attempt 2 reads 106.02 ns). In
the landed design the drivers' gate drive is 0.112 V larger at ss_hot (0.506 V) than at x_fast_hot_low
(0.394 V), so outputs at 0.574 V at ss_hot sit at 0.686 V at x_fast_hot_low, above the window; attempts 2
and 3 lowered the outputs at every corner together. Any split of the cascode gates only moves the shortfall
between the load, the cascode and the input pair. Meeting both needs a first stage whose output common mode
does not follow the drivers' threshold, or one with less stacked on it (a lower vcmi at fast corners, or
loads without the degeneration that keeps their noise low), which is a new OTA1, drawn again. The best
figure stays that of the landed design, -122.31 mV at x_fast_hot_low (bias bench, ``make crossings``).

Third word after reset one count short
--------------------------------------
The first decimator sampled the third integrator's register for its combs, which put three clocks between a
bit and the word that first covers it. The third word after reset then reached one bit back before the reset,
and an all-ones stream read 2^21 - 1 there, not full scale. The combs now take the third integrator's sum as
it is written, so a word covers the bits up to two clocks before its valid and the third word is a full
window. Shown by a scratch Icarus run of the committed RTL on an all-ones stream after reset (words 333375,
1731010, 2097151, then 2097152). The sinc3 bench (``signoff sim signoff/modulator.toml sinc3``) reads 0
failures with the fix.

Clock pin against the ring's via stacks
---------------------------------------
The first routing of the sinc3 decimator kept one Metal3 spacing violation between the clk pin and VDD,
about 1 um inside the east edge of the die. The pin placer had put clk on the east edge at the height of a
Metal1 rail. Each rail ends on the core ring in a via stack, and the Metal3 pad of that stack ended 0.39 um
from the pin, so a horizontal pin on the east or west edge can land too close to a stack. The pins are now
placed on the north and south edges only (``PLACE_PINS_ARGS = -exclude left:* -exclude right:*``), where
no rail ends, and detailed routing finishes with no violation. The violation showed in a scratch run of the
same flow configuration (build/flow/try1) at 40 % core utilization with the stock pin placement, stopped
after twelve routing iterations of which the last nine each left the same violation.

Model supply coupling read from the reference tone
--------------------------------------------------
The psrr deck switches its reference tone off at tvdd with a second source in antiphase, which cancels it
only when whole periods lie between tref and tvdd. That holds at 1 MHz. The model bench runs the same deck
at fs - 2 kHz (2.558 MHz), where the tone carried on into the supply window, and its first run at tt read an
Hvdd of 0.213 against an Hsig of 0.249 (1.3 dB of rejection). The bench now moves tvdd to the last whole
period before 7.25 us, and the worst of its three mismatch samples reads 52.0 dB at tt.

Model slew step through the wrong reference switch
--------------------------------------------------
The first slew run of the model bench swapped vrefp and vrefn at their sources with the integrators held in
p2. The p-side plate then took 0.3 V through the PMOS that is sized to pass 0.9 V only, and OTA1's output crept
from 0.200 V at 40 ns to 0.250 V at 300 ns towards a 0.300 V step. The run now turns the decision v over, so
each plate moves between the references through the switches meant for them, and OTA1's output stays at
0.2998 V from 100 ns on (tt).

PSRR sweep past the end of its run
----------------------------------
The first sweep of the worst PSRR sample (``benches/psrr_sweep.py``) stopped at 2.558 MHz, because its supply
window ended exactly at the stop time of the transient, and the table, written with nine digits, ended just
before it. The deck now runs 0.1 us past the supply window. An earlier try ran the sample's deck outside the
sign-off's environment, where ngspice found no model for the rppd resistors. The sweep now uses the start-up
file that the sign-off run wrote beside its spec folder.

Supply rejection lost over the swing
------------------------------------
The psrr bench held integrator 1 once, at x1 near zero, and its decision changed 5 ns after the clock edge,
inside the tail of p2 at ss_cold. Held at the states that the loop visits, with the decision a quarter period
into p1, the landed design read 40.03 dB at x1 = -0.49 V at ss_cold without mismatch and 37.60 dB worst over
30 samples (sample 12), against the 40 dB row. The supply reaches the output as common mode, which neither
common-mode loop of OTA1 holds at 1 MHz (both cross over at 1.5 to 1.7 MHz at ss_cold), and the output stage
turns a part of it differential in proportion to x1. The drivers of OTA1 are now three times as wide at the
same current, which raises their gm from 1.2 to 1.9 mS and halves the term. The mechanism, the operating
points at each held state and the changes tried are in Supply rejection over the swing. Every figure of this
note is from the psrr bench (``signoff sim signoff/modulator.toml psrr``, OTA1 extracted).

Cascode headroom taken by the wide drivers
------------------------------------------
At the same current the wider drivers of OTA1 need about 65 mV less gate drive, so the first-stage outputs
rose and OTA1's cascodes read -41.5 mV of headroom at ss_hot and -24.0 mV at tt (bias bench, schematic).
Drivers 160 um wide read -16.6 mV at ss_hot with 1.2 dB less rejection. The room came from the static loads
instead: the last resistor over the pcas replica was shortened, first to 20 um (OTA1's cascodes 7.5 mV at
ss_hot), which left OTA1 settling in 115.82 ns at x_fast_wcs (settle bench, extracted), where its cascodes
read -113.6 mV. At 12 um the cascodes read 30.3 mV at ss_hot, the settling at x_fast_wcs is 84.35 ns, and
OTA2's static load keeps 2 mV above saturation at ss_hot (its own operating point in the bias bench). The
bias cell now has the 12 um resistor.

Unequal parasitics of the two halves of OTA1
--------------------------------------------
The first extraction with the wide drivers read 45.64 dB at x1 = -0.49 V and 50.52 dB at +0.49 V at ss_cold,
and 55.3 dB against 63.2 dB at the two zero states, where the schematic reads the same figure at either sign.
Every n track lay further from its row than its p twin, so the n stubs crossed the p tracks. The n half then
had 8.7 fF more from gn to outn than from gp to outp, 7 fF more to vss, and 2.7 fF more between its input and
its first-stage output. The summing nodes carry half of the supply ripple as common mode, and unequal
capacitance there turns it differential. Each channel now takes the two halves of a pair side by side between
vss shields, the half nearer the row alternates from channel to channel, and the risers are paired the same
way with a vss shield after each pair. The largest difference left is 4.7 fF to vss on sp, and the worst
state reads 46.66 dB at ss_cold (both extracted, ``layout/ota1.py`` and the psrr bench in its first form
with six states). Mirroring the n risers to the right side of the block was tried first: their Metal3 then
ran past the ends of the shorter rows, and outn had 53 fF more to vss than outp.

A psrr sample stopped on the supply ramp
----------------------------------------
With the wide drivers, mismatch sample 4 at ss_cold stopped with "timestep too small" at 0.49 us, on the
supply ramp, with trouble at node vdd. The same run went through with gear integration, with the ramp
started 0.3 us later, and with trapezoidal integration at xmu = 0.4 or 0.45, and all four read within 0.05 dB
of each other. The deck now sets xmu = 0.45, which damps the trapezoidal rule slightly and keeps its cost
(77 s against 114 s for gear, the same machine and load).

The planted short input pair no longer lowers the gain enough
-------------------------------------------------------------
The planted fault that draws OTA1's input pair at the kit's minimum length was caught by ota1_gain, at
58.83 dB at ss_hot. With the wide drivers the faulted OTA1 reads 63.34 dB there and 66.30 to 71.78 dB at the
other corners (ota1_ol, extracted), above the 60 dB row. Its phase margin at ff_cold falls to 56.70 deg
(ota1_loop, extracted) against the 60 deg row, so the fault is now checked against ota1_pm.

Whole-modulator runs stopped with the wide drivers
--------------------------------------------------
The first CI run after OTA1's drivers were widened (``.ci/run`` on a clean clone of commit 4dd5dfc) stopped
two of its fifteen whole-modulator transients with "timestep too small" at node vdd: mod_dc at ff_cold,
din = +0.5, at 0.46 us on the supply ramp, and agree at ss_cold at 3.58 us. The other thirteen ran through,
and every other row of that run was met. The long run of ``benches/modulator_dc.inc`` now sets xmu = 0.45,
as the psrr deck does, which damps the trapezoidal rule. With it mod_dc at ff_cold, din = +0.5, runs
through, with density error 0, start-up 3.243 us and 0.5237 mW (``signoff sim signoff/modulator.toml mod_dc
--corner ff_cold --at din=0.5``), and agree at ss_cold runs through with density_diff 0 and step_error
0.001116. The other thirteen whole-modulator runs were not run again with it.

The planted sampling-capacitor fault read as an error
-----------------------------------------------------
In the same run the planted fault that gives sc1 the sampling capacitors of sc2 was not counted as caught:
the model bench's supply coupling held x1 at -0.2046 V for the state meant at -0.41 V, because the faulted
a1 is smaller, and the check of the held level stopped the bench, so sndr had no value instead of a failing
one. The model's supply coupling now takes each state where x1 is held, and only the psrr bench fails a
state that misses its target. The faulted model bench then reads sndr 77.49 dB at tt against the 80 dB row
(one ``signoff sim`` run of the model bench at tt on a patched copy).
