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
