Model agreement
===============

The agree bench compares the transistors of the whole modulator with the Python model on the density of the
bitstream at a DC input of +0.3 of full scale. Both are counted over the same 256 cycles (24 to 279), and the
model starts from the integrator states that the transistors reach at the start of cycle 24, so start-up
counts in neither. The row model_agreement holds the difference to at most 0.02 at every corner. The
density moves in steps of 1/128, so the same bench also compares one clock cycle of the integrator states,
which the project's own row model_step holds at every corner.

The bench
---------
``benches/agree.py`` is a command bench. It runs ``benches/agree.sp`` on the corner's models and cells, the
same circuit, tolerances and 280-cycle transient from the supply ramp as mod_dc (both decks include
``benches/modulator_dc.inc``) with din = 0.3, and keeps only dout and the four integrator outputs. The model
is given the din that the deck sets.

The transistor run is read as follows:

.. list-table::
   :header-rows: 1

   * - quantity
     - where it is read
   * - decision of cycle k
     - dout against vdd / 2, three quarters of a period after the rising clock edge of cycle k, as in mod_dc
   * - x1 and x2 at the start of cycle k, 24 to 280
     - 5 ns before the rising clock edge of cycle k, at the end of the p2 of cycle k - 1
   * - units of x1 and x2
     - differential output divided by the reference span vrefp - vrefn (0.6 V)

The comparator takes the decision of cycle 24 from the x2 read there, and the model's step likewise decides on
the state before it updates it, so the read state and the first counted decision belong together. One model
unit of either state is 0.6 V differential because the unit capacitors of sc1 and sc2 give Cs1/Ci1 = a1 =
1/4, Cs2x/Ci2 = c2 = 1/2 and Cs2d/Ci2 = a2 = 1/4. ``tests/test_agree.py`` checks these ratios against the
cells.

Before the transient, the bench measures the model's parameters at its own corner with the block
simulations of the model bench (``benches/model_blocks.py``, described in :doc:`model`), in its own run
folder. ``model_decisions`` then runs ``model/loop.py`` with those parameters for 256 cycles at u = din from
the read state. Noise and supply ripple are left out of this run, because the transistors are silent in a
transient and their rail is clean, so the bench does not measure the sampled noise or the supply coupling.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - density_diff
     - abs(mean(v) of the transistors - mean(v) of the model), v = +1 or -1, the row's figure
   * - density_transistor, density_model
     - the two densities
   * - decisions_differ
     - cycles that the two decide differently
   * - x1_start, x2_start
     - the read states, in model units
   * - step_error
     - the worse of step_error_x1 and step_error_x2, the figure of the row model_step
   * - step_error_x1, step_error_x2
     - rms of the model's one-cycle error over the rms of the state's step from cycle to cycle

For the ideal loop the sum of u - v over the window is the change of x1 divided by a1, so each density is
din less the change of x1 over 64 (a1 times 256 cycles). Both runs start from the same x1, and x1 stays
within about -0.2 to +0.6 at this input, so the ends of x1 alone can part the densities by about 0.01.
The rest of the row's margin is taken by the input errors of the transistors that the model does not
carry (offset, charge injection, capacitor mismatch).

Results
-------
The figures below are from the sign-off in one run of ``.ci/run`` on a clean clone of commit ee2f781 (run
folder ``build/signoff/modulator/spec/agree/CORNER``), with OTA1 extracted and every other block a
schematic, and the model's parameters measured by the same bench at each corner.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - x1_start
     - 0.056252
     - 0.055032
     - 0.055005
     - 0.055838
   * - x2_start
     - -0.076370
     - -0.002946
     - -0.072725
     - -0.079462
   * - density_transistor, density_model
     - 0.296875
     - 0.296875
     - 0.296875
     - 0.296875
   * - density_diff (at most 0.02)
     - 0
     - 0
     - 0
     - 0
   * - decisions_differ
     - 80
     - 32
     - 86
     - 52

The densities agree at every corner, although the two decide differently in 32 to 86 of the 256 cycles. At
+0.3 the loop repeats a short pattern, and a small difference in the states moves the cycles at which x2
crosses zero without changing how many cycles decide +1. With the ideal loop in place of the measured
parameters, an earlier run at tt (bench script of commit 518bd05) decided alike in every cycle, so at tt the model with its measured parameters follows the transistors'
states less closely than the ideal loop does. Which parameter moves it was not run down. That run's transistor states stayed within 0.0002 (x1) and 0.004 (x2) of the ideal model's in every
counted cycle, in a reading made once outside the bench.

Each agree transient took 831 s to 869 s of CPU time in that run, and the block runs of the model's
parameters 429 s at the four corners together (:doc:`simulation_cost`, CI time).

One-step agreement
------------------
The bench reads x1 and x2 at the start of every counted cycle k (24 to 279) and of cycle 280, as it reads the
start state, and the decision of every counted cycle. From the state and decision of cycle k, ``loop.step``
(the function that the model's loop runs every cycle) gives the model's state at cycle k + 1, with u = din and
the corner's parameters without noise and ripple. The decision is the transistors' own, so the comparator's
offset does not enter. For each integrator, step_error_x1 or step_error_x2 is the rms over the 256 cycles of
the model's state less the transistors' state, divided by the rms of the transistors' step from cycle to cycle
(about 0.24 for x1 and 0.19 for x2), and step_error is the larger of the two. A model that is exact reads 0.
An error of a share e in the whole step reads e, and an error of a share e in one coefficient reads e times that
coefficient's part of the step.

The row model_step holds step_error to at most 0.005. The limit is five times the tt figure and two and a half
times the worst corner's (ss_hot). A model whose c2 is 2 % low reads 0.0123 to 0.0134 at the four corners.

The figures below were computed with the functions of ``benches/agree.py`` outside the sign-off, from the
transistor tables of the agree runs of the sign-off in one run of ``.ci/run`` on a clean clone of commit
1b8eb7e (OTA1 extracted, every other block a schematic; the same density figures as above), and from the model's
parameters that ``benches/model_blocks.py`` measured again at each corner from that run's headers and netlists
(equal to those of that run's model bench, noise and ripple aside). The planted model errors are c2 halved and
OTA1's beta GBW in both phases (bandwidth1 and bandwidth1_p1) divided by 10.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - step_error_x1
     - 0.000516
     - 0.000584
     - 0.000780
     - 0.000488
   * - step_error_x2
     - 0.001004
     - 0.001151
     - 0.001980
     - 0.000752
   * - step_error (at most 0.005)
     - 0.001004
     - 0.001151
     - 0.001980
     - 0.000752
   * - step_error, c2 halved
     - 0.300127
     - 0.298597
     - 0.303809
     - 0.298273
   * - step_error, OTA1 beta GBW divided by 10
     - 0.077615
     - 0.055670
     - 0.165374
     - 0.021925
   * - density_diff, either planted error
     - 0
     - 0
     - 0
     - 0

At tt the bench itself printed the same three figures, and density_diff 0, in one run of ``signoff sim
signoff/modulator.toml agree --corner tt -j 1`` with the present bench script (OTA1 extracted, 1064 s of CPU
time), whose transistor table was equal to that of the CI run. The other corners were not run by the bench.

Both planted errors leave density_diff at 0, where step_error reads 4.4 to 61 times its limit. With the tt
parameters of that run, the model's tone run at -6 dBFS (as the model bench runs it, seed 1) reads an SNDR of
77.95 dB with c2 halved against 82.58 dB, and 83.23 dB with OTA1's beta GBW divided by 10. Without the sampled
noise the GBW error costs 1.0 dB (84.43 dB against 85.40 dB).

Most of the transistors' own one-step error is proportional to the decision. A least-squares fit, made once
outside the bench, gives a DAC step into x1 that is smaller than a1 by 1.0e-4 to 1.8e-4 of a unit (0.04 % to
0.07 %) over the corners, which the model does not carry.

``tests/test_agree.py`` feeds the states of the tt run (``tests/cases/agree_tt_states.txt``, with the tt
parameters in ``tests/cases/agree_tt_parameters.json``, both written by ``tests/cases/make_agree_case.py``)
into the comparison. The recorded run meets the row, and both planted errors fail it while their density_diff
stays within its limit. The same file checks the measurement itself: states made by the model read 0, a planted
error of known size reads its size, the worse integrator is taken in either order, a swapped decision or
decisions one cycle off the states read above 1, and a missing, short or garbled input raises.
