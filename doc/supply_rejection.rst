Supply rejection over the swing
===============================

Supply ripple reaches integrator 1's output through OTA1's common mode. At 1 MHz neither common-mode loop
of OTA1 holds it: the switched-capacitor CMFB and the local loop on the first-stage outputs cross over at
1.5 to 1.7 MHz at ss_cold (``ota1_loop``, schematic), so 20 mV of ripple moves the output common mode by
about 13 mV and the summing nodes by about 10 mV. With the halves balanced this common mode stays common,
and the psrr bench reads 65 dB at x1 near zero. Away from zero the two halves of the output stage work at
different drain voltages, their small-signal parameters part, and a fraction of the common mode turns
differential. That fraction grows in proportion to x1, so rejection is worst at the peaks of the swing.

The figures below are from scratch runs of the psrr decks at ss_cold (1.08 V, -40 C) with OTA1 as its
schematic and without mismatch, except where a figure is marked extracted. Gains are the 1 MHz tone at the
node over the tone on vdd.

Mechanism
---------

The held state x1 = -0.43 V with v = +1, in the single-hold deck that the bench used before it held several
states, gave these ripple gains.

.. list-table::
   :header-rows: 1

   * - Node
     - Gain
     - Phase (deg)
   * - Output common mode
     - 0.66
     - 106
   * - Summing nodes, common mode
     - 0.51
     - 106
   * - Driver gate drive, vdd - (gp + gn)/2
     - 0.33
     - -66
   * - CMFB node (sink gates)
     - 0.28
     - 105
   * - Output, differential
     - 0.0018
     - -26

The differential term followed x1 almost linearly: 0.41e-3 at -0.10 V, 1.10e-3 at -0.30 V, 1.75e-3 at
-0.43 V and 2.21e-3 at -0.49 V, against 0.14e-3 at zero. The output common mode stayed at 0.65 to 0.66 over
the whole range.

No single supply connection carries the term. With the ripple on one block's supply only and every other
block on a clean supply, OTA1 alone gave 5.4e-3 and the bias cell alone 3.0e-3 in nearly opposite phase,
because a block on a clean supply no longer tracks the one on the rippled supply. Inside OTA1 the drivers,
the static loads, the steered loads and the local-loop references each gave 2e-3 to 4e-3 alone, in phases
that cancel when all of them share vdd. The common mode is therefore the sum of many paths that the two
common-mode loops would correct at low frequency and do not correct at 1 MHz.

Operating points
----------------

Margins above saturation (Vds - Vdsat, mV), gm (mS) and gds (uS) of OTA1's output stage at each held state
of a first form of the psrr bench, which also held zero with v = +1, from one run of its deck at ss_cold with
the devices' operating-point vectors saved and read in the middle of each supply window. The second table
was run with the 20 um pcas resistor of the first try, which moves the first stage and not the output
stage. The p half drives x1p, so a negative x1 puts the p driver far
from its drain limit and the n driver near it.

.. list-table:: Before the change (drivers 80/0.8 um)
   :header-rows: 1

   * - State
     - x1 (V)
     - drv_p margin, gm, gds
     - drv_n margin, gm, gds
     - scas_p margin, gds
     - scas_n margin, gds
     - sink_p margin
     - sink_n margin
   * - m041
     - -0.412
     - 519, 1.25, 8.7
     - 103, 1.23, 29.5
     - 164, 146
     - 564, 91
     - 32
     - 48
   * - p041
     - +0.408
     - 152, 1.14, 20.2
     - 562, 1.15, 7.2
     - 521, 83
     - 126, 134
     - 57
     - 41
   * - p049
     - +0.488
     - 114, 1.19, 26.2
     - 605, 1.20, 7.2
     - 572, 85
     - 100, 147
     - 53
     - 33
   * - zero_vpos
     - -0.002
     - 371, 1.19, 10.7
     - 369, 1.19, 10.8
     - 327, 112
     - 329, 112
     - 46
     - 46
   * - m049
     - -0.492
     - 621, 1.17, 6.8
     - 125, 1.15, 23.4
     - 84, 143
     - 560, 81
     - 36
     - 56
   * - zero_vneg
     - -0.002
     - 366, 1.17, 10.6
     - 364, 1.17, 10.6
     - 320, 109
     - 322, 109
     - 48
     - 48

.. list-table:: After the change (drivers 240/0.8 um)
   :header-rows: 1

   * - State
     - x1 (V)
     - drv_p margin, gm, gds
     - drv_n margin, gm, gds
     - scas_p margin, gds
     - scas_n margin, gds
     - sink_p margin
     - sink_n margin
   * - m041
     - -0.412
     - 555, 1.96, 9.6
     - 142, 1.92, 27.5
     - 161, 149
     - 561, 92
     - 31
     - 47
   * - p041
     - +0.408
     - 184, 1.75, 19.9
     - 593, 1.78, 7.9
     - 521, 85
     - 126, 137
     - 55
     - 39
   * - p049
     - +0.488
     - 139, 1.89, 27.2
     - 629, 1.93, 8.5
     - 580, 89
     - 107, 154
     - 49
     - 29
   * - zero_vpos
     - -0.002
     - 394, 1.90, 12.3
     - 392, 1.90, 12.3
     - 335, 117
     - 337, 117
     - 41
     - 42
   * - m049
     - -0.492
     - 645, 1.86, 7.8
     - 151, 1.83, 24.3
     - 90, 149
     - 567, 86
     - 32
     - 52
   * - zero_vneg
     - -0.002
     - 394, 1.83, 11.7
     - 392, 1.83, 11.7
     - 323, 114
     - 325, 113
     - 45
     - 45

Every device stays saturated in every state. The driver near the supply keeps 100 mV or more, and its gds
rises to about three times that of the other half. The sinks keep 29 to 57 mV at all states, set by vcm on
the sink cascodes, not by the swing.

Changes tried
-------------

Each change was run in the single-hold deck at x1 = -0.43 V, v = +1, against 43.05 dB for the landed
schematic.

.. list-table::
   :header-rows: 1

   * - Change
     - Rejection (dB)
   * - Drivers 160/1.6 um (half the gds at the same gate drive)
     - 44.26
   * - Sink cascodes 267/1 um (a third of the gds)
     - 43.52
   * - Drivers 160/1.6 um and sink cascodes 267/1 um
     - 44.89
   * - CMFB divider capacitor to vss a quarter of its area
     - 44.15
   * - CMFB divider capacitor removed and sense capacitors doubled
     - 45.92, with the output common mode 34 mV low after six cycles
   * - pbias and pcas from ideal sources that follow vdd
     - 43.65
   * - nbias from an ideal source
     - 43.13
   * - pcas from an ideal source on ground, so that the cascode sources do not follow vdd
     - 43.40
   * - Compensation capacitors two thirds of their area
     - 42.86
   * - 0.5 pF from each first-stage output to vdd
     - 42.89
   * - Drivers 120, 160, 240, 320 and 480 um wide at 0.8 um, replica scaled with them
     - 46.27, 47.76, 48.94, 49.29, 49.33

Only the width of the drivers moved the figure by more than 3 dB. At the same current a wider driver runs
closer to weak inversion, and its gm rose from 1.2 to 1.9 mS, while gds stayed the same. The output error
that the common mode leaves in the output stage is then held by a stronger stage, and the figure no longer
rises past three times the width. The loops that set the common mode would need to cross over near 10 MHz
to hold it at 1 MHz, which the present compensation of both common-mode loops does not allow.

The change
----------

- The drivers of OTA1 are 240/0.8 um in 60 fingers, three times the landed width, at the same current. The
  local loop's reference replica (xref) is scaled with them to six fingers, so the drivers still carry 6.25
  times its current. They stand in two rows of the layout.
- The wider drivers need about 65 mV less gate drive, which raises the first-stage outputs and took OTA1's
  cascodes to -41.5 mV of headroom at ss_hot (bias bench, schematic). The last of the three resistors over
  the pcas replica is now 12 um long in place of 38.5 um, which raises pcas and moves that room from the
  static loads to the cascodes of both OTAs. OTA1's cascodes keep 30.3 mV at ss_hot, and OTA2's static load,
  the tightest of the loads, keeps 2 mV there (bias bench, extracted OTA1). A 20 um resistor left 7.5 mV at
  ss_hot, but OTA1 then settled in 115.82 ns at x_fast_wcs.
- The layout of OTA1 gives both halves equal parasitics (:doc:`layout`). In the first extraction with the
  wide drivers every n track lay further from its row than its p twin, so the n stubs crossed the p tracks.
  The n half had 8.7 fF more from gn to outn than from gp to outp, 7 fF more to vss and 2.7 fF more between
  inn and gn, and with half of the ripple on the summing nodes as common mode the extracted OTA1 read
  45.64 dB at x1 = -0.49 V against 50.52 dB at +0.49 V (ss_cold, no mismatch, in a first form of the bench
  with six states).

Results
-------

Over the 120 samples of the bench (OTA1 extracted, ``signoff sim signoff/modulator.toml psrr -j 7``, run
``final/psrr``) the worst sample reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst sample
     - psrr_db (dB)
     - Before the change (dB)
   * - tt
     - 11
     - 54.37
     - not run with 30 samples
   * - ss_cold
     - 20
     - 43.76
     - 37.60 (sample 12)
   * - ss_hot
     - 11
     - 45.52
     - not run with 30 samples
   * - ff_cold
     - 13
     - 56.63
     - not run with 30 samples

Every sample holds the specification's 40 dB. At ss_cold sample 20 the five states read 57.16 dB at zero,
44.71 and 43.76 dB at -0.41 and -0.49 V, and 53.83 and 50.13 dB at +0.41 and +0.49 V. The states below zero
stay the worst: mismatch and what is left of the layout's asymmetry add there. The 46 dB that would leave
6 dB over the row is not reached at ss_cold and ss_hot. Without mismatch the landed design read 40.03 dB at
ss_cold, 42.53 dB at ss_hot, 51.40 dB at tt and 53.74 dB at ff_cold, all at -0.49 V.
