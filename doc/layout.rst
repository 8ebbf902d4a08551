OTA1 layout
===========

OTA1 is drawn by ``layout/ota1.py``, a KLayout script that places the kit's PCells (SG13_dev) and draws
the wiring between them as plain shapes. ``make layout`` writes ``build/layout/ota1.gds`` and runs the
project's own rule measurement on it. The GDS is a build product and is not committed.

.. image:: ota1_layout.png
   :width: 60 %

The picture is made by ``layout/plot.py`` from the GDS that ``layout/ota1.py`` writes.

Floorplan
---------
The block is a stack of rows, 326 um wide and 339 um high (110,620 um2 of bounding box). The Metal4 risers
and their shields take the leftmost 40 um. From the bottom:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Contents
   * - CMFB capacitors
     - cs_g, cs_p, cs_n, cs_g, then ca_p, cb_p, cb_n, ca_n, then the four units of cref
   * - Compensation
     - cc_p and cc_n, six units a side, ABBA
   * - Input pair
     - in_p and in_n, twenty 5 um units each, ABBA, a dummy at each end
   * - Tail
     - tail (sixteen units) between ref_sink and ctail, two units each, mirrored about the middle
   * - Sense pairs
     - sense_p, sense_n, sense_r1, sense_r2, two units each, mirrored about the middle
   * - Sink cascodes, sinks
     - scas_p and scas_n, then sink_p and sink_n, twenty units each, ABBA, dummies at the ends
   * - Switches
     - the twelve CMFB refresh transmission gates, two units a device, NMOS row under PMOS row
   * - PMOS cascodes
     - cas_p and cas_n, thirty-two units each, ABBA, dummies at the ends
   * - Loads
     - mir and diode at both ends, then load_p and load_n (six units each, ABBA) split by trim_p and
       trim_n (four units each, ABBA)
   * - Drivers, two rows
     - drv_p and drv_n, thirty 4 um units each in each row, ABBA, split by three of the six units of ref
   * - Resistors
     - the six rppd degeneration resistors, bar 0, side by side in one N-well

.. list-table:: Capacitor units
   :header-rows: 1
   :widths: 20 20 20 40

   * - Capacitor
     - Unit side
     - Units
     - Note
   * - cc_p, cc_n
     - 20.3 um
     - 6
     - the cmim PCell insets its TopMetal1 by 0.55 um at 20 um, which the top-plate tab misses
   * - cref
     - 18.245 um
     - 4
     -
   * - cs_p, cs_n
     - 16.26 um
     - 1
     -
   * - cs_g
     - 16.26 um
     - 2
     - 0.5 % under the schematic's area, within the 1 % of LVS
   * - ca_p, ca_n, cb_p, cb_n
     - 8.2 um
     - 1
     -

Every transistor unit is a single-finger PCell. A dummy takes the size of its neighbour and has all its
terminals on the row's rail. Each MOS row sits on its own tie strip (ptap1 in the substrate, a 1 um ntap1 in
the N-well of a PMOS row), contacted to vss or vdd at both ends. Metal2 stubs reach a channel above and below each row, which holds one
Metal3 track a net. Every track runs to a Metal4 riser at the left edge, one riser a net, where the ports are
labelled.

The two halves of the circuit get equal parasitics, in the channels and among the risers. Where a channel
holds both nets of a pair (gp and gn, sp and sn, outp and outn, inp and inn, and the others of the same kind),
the nets that both halves share come nearest the row, then a vss track, and then each pair side by side with
a vss track after it. Every stub then crosses both tracks of each pair nearer the row, so neither half couples
more to another pair. Within a pair the half nearer the row alternates from one channel to the next, which
evens out the extra length of the stubs that reach the farther track. The risers are ordered in the same
way, the shared nets first and then each pair side by side with a vss shield after it, which is tied to every
vss track that it crosses. The summing nodes and the outputs carry the supply ripple as common mode, and
unequal coupling would turn it differential (:doc:`supply_rejection`). In the extracted netlist the two
halves of gp, outp, sp, inp and dsink_p differ by at most 4.7 fF in their capacitance to vss (sp and sn), and
by less than 2 fF to any other net.

Matching
--------
Each matched pair shares its centroid in one row: the input pair, the PMOS cascodes, the static and steered
loads, the drivers, the sink cascodes, the sinks and the two sense pairs. The compensation capacitors are six
units a side in the order ``cc_p cc_n cc_n cc_p cc_n cc_p cc_p cc_n cc_p cc_n cc_n cc_p``, so the two halves
share a centroid and are wired by identical tabs. The CMFB capacitors have one unit a side, so cs_p and
cs_n are placed as mirror images between the two halves of cs_g, and ca and cb as ``ca_p cb_p cb_n ca_n``.
All units of one kind of capacitor have the same size. ``tests/test_layout_ota1.py`` checks the centroids, and that the rows hold
exactly the units of the schematic.

Ports and probed nets
---------------------
The ports are labelled on Metal4 in the top cell, in the schematic's order: vdd, vss, inp, inn, outp, outn,
vcm, nbias, pcas, pbias, nbias2, p1, p1b, p2, p2b. The inner nets cmfb and ploc are labelled too, because
benches reach them by name. After a matched extraction every net keeps its schematic name. When the
extraction does not match, only labelled nets keep theirs.

A probe of a net that no longer exists would not stop ngspice, which makes a new, floating node of the name.
``layout/probes.py`` reads the deck that a bench runs and the netlist that it simulates
(``$SIGNOFF_NETLIST``), and exits non-zero for every hierarchical name (``xota1.cmfb``) that names no net of
its cell. It is the post of ``ota1_alone``. The benches of ``signoff/modulator.toml`` that reach inner nets
of OTA1 run every deck through ``benches/held.py``, which makes the same check (``probes.lost_in``) before it
starts ngspice and fails the run on a missing name. Node names in ``.nodeset`` lines are not checked, because
they come from a transient of the same netlist and include nodes inside the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Bench
     - Names probed
     - Checked by
   * - ota1_alone
     - xota1.cmfb
     - ``layout/probes.py`` as post
   * - ota1_ol, ota2_ol, ota1_loop, ota2_loop, noise (through ``benches/held.inc``)
     - xota1.cmfb, xota2.cmfb
     - ``benches/held.py``, each deck
   * - ota1_loop, ota2_loop
     - cmfb and ploc, split inside the cell
     - ``benches/loop.py``, which fails when no gate is on the net
   * - noise
     - xsc1.bottomp, xsc1.topp, xsc1.bottomn, xsc1.topn
     - ``benches/held.py``, each deck
   * - mod_dc
     - xdut.x1p, xdut.x1n, xdut.x2p, xdut.x2n
     - not checked (nets of the modulator schematic, not of OTA1)

Rule measurement
----------------
``layout/rules.py`` measures two of the kit's rules on the GDS. LU.b asks that every part of an N+ area outside
a well lies within 20 um of a contacted substrate tie. The wide-line spacing is 0.22 um on Metal1 wider than
0.3 um and 0.24 um on Metal2 to Metal5 wider than 0.39 um, over a parallel run above 1 um. It is 0.6 um where
width and run both pass 10 um, and 5 um on TopMetal2 wider than 5 um over a run above 50 um. The script prints a
count for each rule and exits 1 on any violation, and 2 for a missing, empty or unreadable GDS.
``tests/test_rules.py`` places small layouts on each side of every limit, in both orders, and
``tests/test_layout_ota1.py`` builds OTA1 and requires zero of each.

Sign-off
--------
``signoff run signoff/ota1.toml`` runs the kit's DRC, LVS (Magic and netgen), extraction of capacitance
only, and the ota1_alone bench on the extracted netlist at every corner. The bench holds OTA1 in the
integrating phase, biased by the bias cell and loaded by the integrator's capacitors.

In ``signoff/modulator.toml`` the ``layout`` key of ota1 makes every bench that instantiates OTA1 simulate
its extracted netlist, while the other cells stay schematics. That configuration is of kind models, so it
does not judge DRC or LVS. Those are judged by ``signoff/ota1.toml``.

Because the extraction gives the wiring of OTA1, its cell holds no wire-load estimates, while the other cells
keep theirs. ``make check`` runs ``make layout`` before ``signoff run`` of both configurations, so the GDS
exists for each.

Simulated netlist
-----------------
Magic extracts each gate stripe as a transistor of its own, so OTA1 comes out with 342 transistors where the
schematic has 48, and every bench pays for each of them. ``make layout`` therefore extracts the layout once
through ``layout/magic.toml`` (a configuration with no rows) and passes Magic's netlist to
``layout/reduce.py``. The script merges the fingers that share all four nets, the length and the finger width
into one transistor with ``ng`` fingers and the total width, and sums the drawn source and drain areas and
perimeters net by net. The kit uses given junction areas as they are, and its mismatch scales with the total
gate area, so the merged device has the junctions and the mismatch spread of its fingers together. Every
capacitor, MIM unit and resistor of the extraction is kept as it is. The result, 55 transistors, is named as
OTA1's ``extracted`` netlist in both configurations, so signoff matches it against the schematic and compares
its capacitance with Magic's before any bench uses it. ``tests/test_reduce.py`` covers the merge.

Side by side at ss_cold with two mismatch samples of the psrr bench, the merged netlist took 42 s of CPU
against 104 s for Magic's netlist, and read 51.3 and 52.9 dB against 50.6 and 52.4 dB. The draws differ
because twenty fingers draw twenty offsets where the merged device draws one of the same spread
(``build/cost/psrr_new`` and ``build/cost/psrr_landed``, run at the same time).

Results
-------
The sign-off figures come from ``signoff run signoff/ota1.toml`` on the layout of this revision. DRC has no
violation, and LVS matches 64 devices and 15 ports after parallel units are merged. The extraction adds
2,676 fF of wiring capacitance, against the 82 fF of wire-load estimates that the schematic carried, and gp
alone has 212 fF. ``layout/rules.py`` reports no violation of either rule it measures.

.. list-table:: ota1_alone, extracted OTA1, ``signoff run signoff/ota1.toml``
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - DC gain (at least 60 dB)
     - 71.16
     - 68.46
     - 66.26
     - 75.15

The modulator benches were run on the extracted OTA1 by ``make check`` on a clean clone (``signoff run
signoff/modulator.toml``), the other cells as schematics. PSRR is the worst of 30 fixed-seed mismatch samples
at each corner.

.. list-table:: Extracted OTA1 in the modulator benches, ``make check``
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (limit)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ota1_loop, pm_deg (at least 60)
     - 87.00
     - 91.96
     - 91.91
     - 77.05
   * - ota1_loop, cm_pm_deg (at least 45)
     - 67.78
     - 66.21
     - 70.15
     - 63.92
   * - settle, t_settle_ns (at most 100)
     - 74.73
     - 82.92
     - 78.93
     - 58.00
   * - psrr, psrr_db, worst of 30 samples (at least 40)
     - 58.32
     - 47.50
     - 50.84
     - 58.43
   * - ota1_ol, dc_gain_db (at least 60)
     - 71.16
     - 68.46
     - 66.26
     - 75.15

The differential margin is taken at the worst crossing of one, and the worst is in p1 except at ss_hot. The
return ratio has a shelf at about -1 dB from the
crossover to 100 MHz, and its gain margin in p1 is 5.1 to 6.0 dB (a scratch run of the loop decks on the
extracted netlist, not a bench), so it does not fall 6 dB below one
right after the crossover. Before the drivers were lengthened to 0.8 um and Cc raised to 3.7 pF, the ratio
stayed within about 1 dB of one up to 200 MHz, and the extracted OTA1 read 40.71 deg at ff_cold and, at
the worst crossing, 28.6 deg at ss_cold. The cause and the trials are in the design failures.

The first routing gave each net its track in the order of first use, and its supply rejection at ss_hot was
43.23 dB, against 52.79 dB on the schematic for the same 5 samples (``psrr.ss_hot`` and
``psrr.ss_hot.schematic``). gp had 20.5 fF to vdd and 25.5 fF to pcas where gn had 15.0 fF and 16.9 fF.
Splitting every wiring capacitor of that extraction equally between a net pair and its mirror (a scratch
netlist, run ``try/psrr_mirrored``) restored 52.08 dB, which placed the loss in the routing. With the
mirrored tracks gp has 14.7 fF to vdd and 17.1 fF to pcas, gn 15.0 fF and 16.8 fF, and the same samples
read 48.46 dB. With the present driver length and Cc they read 52.35 dB (``build/ota1pm/psrr_ss_hot``).

Planted layout fault
--------------------
``tests/faults/layout_cc_first_stage.patch`` returns both compensation capacitors to the first-stage outputs
(gp, gn) instead of the cascode sources (sp, sn). It is a ``[[fault]]`` of ``signoff/ota1.toml``. Because
``make layout`` extracts OTA1 through signoff's layout-against-schematic match before it merges the fingers, the
build itself refuses the patched layout, and the fault is given as that command with the message that the
layout does not match the schematic.

Not run
-------
Antenna rules and voltages across devices are not checked. Wire resistance is not extracted.
