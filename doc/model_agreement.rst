Model agreement
===============

The agree bench compares the transistors of the whole modulator with the Python model on the density of the
bitstream at a DC input of +0.3 of full scale. Both are counted over the same 256 cycles (24 to 279), and the
model starts from the integrator states that the transistors reach at the start of cycle 24, so start-up
counts in neither. The row model_agreement holds the difference to at most 0.02 at every corner.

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
   * - x1 and x2 at the start of cycle 24
     - 5 ns before the rising clock edge of cycle 24, at the end of the p2 of cycle 23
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
