tiadeltasigma datasheet
=======================

tiadeltasigma is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on
IHP SG13G2. It converts a 10 kHz band at a 2.56 MHz clock (OSR 128) from a 1.2 V analog supply and gives
one bit a clock cycle. The loop is a Boser-Wooley modulator with two delaying integrators (a1 = 1/4,
c2 = 1/2, a2 = 1/4), so that V = z^-2 U + (1 - z^-1)^2 E. Both integrator OTAs use common-gate (cascode)
compensation, in which each compensation capacitor returns through the source of the first stage's PMOS
cascode. This keeps the supply's path to the output behind a low impedance, and supply rejection is the
block's main figure.

The bitstream is meant for the sinc3 decimator that is delivered with the modulator as RTL
(:doc:`decimator`). The modulator needs an external reference, common mode, bias current and clock.

Block diagram
-------------

The input is sampled on Cs1 in p1 and integrated on Ci1 in p2. Integrator 2 takes integrator 1's output, and
the comparator decides on integrator 2's output at the start of every p1. Its decision drives the one-bit
DACs of both integrators and is the output dout.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Block
     - Cell
     - Function
   * - Integrator 1
     - sc1, ota1
     - Cs1 = 4 pF and Ci1 = 16 pF a side, bottom-plate switches, one-bit DAC to vrefp and vrefn, OTA1
   * - Integrator 2
     - sc2, ota2
     - Cs2x = 0.5 pF, Cs2d = 0.25 pF and Ci2 = 1 pF a side, with OTA2
   * - Quantizer
     - comparator
     - StrongARM latch clocked by p1, buffered into a NAND set-reset latch that drives dout
   * - Clock generator
     - clockgen
     - non-overlapping phases p1 and p2, their delayed phases p1d and p2d, and every complement, from clk
   * - Bias
     - bias
     - cascode mirror from iref for both OTAs, and the top-plate common mode vcmi from a divider between
       vrefp and vcm

Each OTA is a two-stage, fully differential amplifier with an NMOS input pair, a cascoded first stage, a
common-source second stage, switched-capacitor common-mode feedback and a local common-mode loop on the first
stage loads.

Pins
----

The pins are the ports of the subcircuit ``modulator`` in ``cells/modulator.spice``.

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 56

   * - Pin
     - Direction
     - Domain
     - Description
   * - vdd
     - supply
     - analog, 1.2 V
     - supply of every block, including the clock generator and the comparator
   * - vss
     - supply
     - ground
     - ground and substrate
   * - vinp, vinn
     - input
     - analog
     - differential input, sampled on Cs1 (4 pF a side) in p1
   * - vrefp, vrefn
     - input
     - analog, reference
     - positive and negative reference, 0.9 V and 0.3 V, switched onto Cs1 and Cs2d by the DACs
   * - vcm
     - input
     - analog, reference
     - common mode, 0.6 V, for the OTA outputs and the vcmi divider
   * - iref
     - input
     - bias
     - bias current, 10 uA into the pin
   * - clk
     - input
     - digital, vdd
     - modulator clock, 2.56 MHz, 50 % duty cycle
   * - dout
     - output
     - digital, vdd
     - bitstream, high for v = +1 and low for v = -1, updated after each rising edge of clk

dout is held by the set-reset latch from one decision to the next. p1 rises only after the rising edge of clk
and the non-overlap delay, so a flip-flop clocked by the rising edge of clk takes the previous decision. The
testbenches read dout three quarters of a period after the rising edge of clk.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Clock frequency fs
     -
     - 2.56 MHz
     -
   * - Signal band
     -
     - 10 kHz
     -
   * - vrefp, vrefn, vcm
     -
     - 0.9 V, 0.3 V, 0.6 V
     -
   * - Bias current into iref
     -
     - 10 uA
     -
   * - Differential input u = (vinp - vinn) / 0.6 V, as far as the rows reach
     - -0.75
     -
     - +0.75

Full scale is the span of the reference, so u = +-1 corresponds to vinp - vinn = +-0.6 V around a common
mode of vcm, and the density of the bitstream (the share of ones less the share of zeros) is u. The rows hold
u = +-0.5 at every corner and u = -0.75, 0 and +0.75 at the typical corner, and go no further. A
second-order single-bit loop overloads as u approaches +-1.

The corners are tt (1.2 V, 27 C), ss at 1.08 V with -40 C and with 85 C, and ff at 1.32 V and -40 C, with
the worst-case passives at ss and the best-case passives at ff. The modulator testbench drives every input
through a real source: the input through 500 Ohm, the references, vcm and clk through 50 Ohm with 1 ns clock
edges, and the supply through 1 Ohm with 100 pF of decoupling. At ff and 85 C, outside the corners, the cascodes
of the bias cell and of the OTAs' loads leave saturation (:doc:`crossings`).

Characteristics
---------------

The figures of the present design come from the sign-off in one run of ``.ci/run`` on a clean clone of
commit 4dd5dfc, with an empty HOME, whose cells are those of this revision. Its report is not at hand, so the
generated table further below is that of an earlier run, on the design before OTA1's drivers were widened to
240/0.8 um; the table next gives the present design's worst figure of every row that differs from it. In
the run on commit 4dd5dfc two of the fifteen whole-modulator transients stopped with "timestep too small",
mod_dc at ff_cold with u = +0.5 and agree at ss_cold, so those rows have no value there. Each was run once
more alone after the fix: mod_dc read density error 0 and agree a density difference of 0 (:doc:`failures`,
Whole-modulator runs stopped with the wide drivers).

.. list-table:: Present design, run make check on a clean clone of commit 4dd5dfc
   :header-rows: 1
   :widths: 18 18 40 24

   * - Row
     - Present design
     - Worst at
     - Source
   * - ``ota1_psrr``
     - 43.76 dB
     - ss_cold, sample 20, x1 = -0.49 V with v = +1 (worst of five held states)
     - extracted
   * - ``ota1_pm``
     - 65.74 deg
     - ff_cold, p1
     - extracted
   * - ``ota1_settle``
     - 78.15 ns
     - ss_cold (worst of three steps: mid-range and near both swing edges)
     - extracted
   * - ``ota1_gain``
     - 70.65 dB
     - ss_hot
     - extracted
   * - ``ota2_gain``
     - 65.61 dB
     - ss_hot
     - schematic, ota1 extracted
   * - ``ota1_cm_pm``
     - 66.03 deg
     - ff_cold, local loop, p1
     - extracted
   * - ``ota2_pm``
     - 93.21 deg
     - ff_cold, p2
     - schematic, ota1 extracted
   * - ``ota2_cm_pm``
     - 58.02 deg
     - ff_cold, local loop, p1
     - schematic, ota1 extracted
   * - ``density``
     - 0
     - 7 of 8 runs; ff_cold, u = +0.5 stopped
     - schematic, ota1 extracted
   * - ``startup``
     - 6.368 us
     - ss_cold, u = +0.5 (7 of 8 runs)
     - schematic, ota1 extracted
   * - ``power``
     - 0.4682 mW
     - tt, u = +0.5
     - schematic, ota1 extracted
   * - ``bias_supply_ua``
     - 24.66 uA
     - tt
     - schematic, ota1 extracted
   * - ``sndr``
     - 82.57 dB
     - ff_cold
     - model
   * - ``model_agreement``
     - 0
     - tt, ss_hot, ff_cold; ss_cold stopped
     - model and schematic, ota1 extracted
   * - ``supply_spur``
     - -66.88 dBFS, stretch, missed
     - ss_cold, worst held state of x1
     - model
   * - ``noise``
     - 10.44 uV, stretch, met
     - ss_hot
     - schematic, ota1 extracted

Every row in it is met wherever it has a value, except the stretch row ``supply_spur``, which gates nothing.
Each row that it leaves out read the same in that run as in the generated table, to the digits that both
give. The project's own row ``model_step`` (one-step error of x1 and x2 against the model, at most 0.005),
which is not a row of the specification and is not in the generated table, read 0.00206 at ss_hot in that
run (ss_cold stopped).

The generated table below comes from the sign-off in one run of ``.ci/run`` on a clean clone of commit
ee2f781, with an empty HOME, on the design before OTA1's drivers were widened, and its OTA1 rows are that
design's. ``doc/datasheet.py`` writes it from a sign-off report (``make datasheet``). Each row is a row of
the specification or of the project's configuration, with the least and greatest of its values over the
corners, mismatch samples and inputs it is held at, its typical value at tt (the mean where tt has several
samples or inputs), and where the worst of them lies. The source column says what was simulated:
``extracted`` is OTA1's extracted layout (capacitance only), ``schematic, ota1 extracted`` is a bench in
which OTA1 alone is extracted and every other block is a schematic with wire-load estimates, and ``RTL`` is
the decimator in Icarus Verilog. A row that is ``open`` is on the list of open items of ``signoff/pending``
and is not met yet. A row that is ``not run`` had no bench in the run that made the table. It was written
with::

    make datasheet REPORT=build/signoff/modulator/report.json RUN_NAME="make check on a clean clone of commit ee2f781"

.. include:: characteristics.rst

Density against DC input
------------------------

The density rows hold u = +-0.5 at every corner and u = -0.75, 0 and +0.75 at the typical corner. Each run is
280 clock cycles of the whole modulator on transistors from the supply ramp, with the density taken over
cycles 24 to 279, OTA1 extracted and every other block a schematic. Over 256 cycles the density moves in
steps of 1/128, and each of these inputs falls on such a step. In the run of ``.ci/run`` on commit 4dd5dfc,
with the present cells, ten of the eleven runs read their input exactly (error 0) and the run at ff_cold with
u = +0.5 stopped on the supply ramp; run once more alone after the fix, it read error 0 as well. The longest
start-up of the ten was 6.368 us (ss_cold, u = +0.5) and the power at tt was 0.4682 mW (u = +0.5).

Plots
-----

The plots are made by ``doc/datasheet.py plots`` (``make datasheet``) from the run folders of a sign-off
(``build/signoff/modulator``), and the PSRR plot from a sweep of one of its psrr runs (``make psrr_sweep``).
The script refuses a run folder whose curve does not give the figure that its bench printed. The loop,
spectrum, SNDR and density plots were drawn from the sign-off in one run of ``.ci/run`` on a clean clone of
commit f0548bc, whose cells are those of the table's run, so they show the design before OTA1's drivers were
widened; they have not been drawn again for the present cells. The PSRR plot and the layout show the present
cells.

.. image:: ota1_loop.png
   :width: 70 %

OTA1's differential return ratio in integrator 1, by Tian's double injection, with OTA1 extracted and every
other block a schematic, on the design before OTA1's drivers were widened (run of ``.ci/run`` on commit
f0548bc): the margins in its legend are that design's. The bench holds the integrators in p1 and in p2, and
each corner is drawn in its phase of lower margin. The present design's lowest margin is 65.74 deg at ff_cold
in p1, with OTA1 extracted (run of ``.ci/run`` on commit 4dd5dfc). The loop closes through capacitors, so the
return ratio peaks near 1 kHz and falls below it.

.. image:: psrr_sweep.png
   :width: 70 %

Differential PSRR of integrator 1 held in p2, for the worst of the 120 mismatch samples at 1 MHz (ss_cold,
sample 20, 43.76 dB at x1 = -0.49 V with v = +1, in the run of ``.ci/run`` on commit 4dd5dfc), with OTA1
extracted. ``benches/psrr_sweep.py`` (``make psrr_sweep``) runs that sample's deck again. On the left the worst held state is swept in frequency with its windows stretched to
whole periods, and its 1 MHz point equals the bench's. The rejection falls from 47.7 dB at 100 kHz to
36.6 dB at fs - 2 kHz (2.558 MHz) and 28.0 dB at 10 MHz. On the right the sample is held at 1 MHz in one run of 18 holds,
with v = +1 from -0.49 to +0.3 V and v = -1 from -0.3 to +0.49 V in steps of about 0.1 V. Rejection is
lowest at the swing's negative end (44.49 dB at -0.492 V in this run, reached after more cycles than in the
bench) and highest between zero and +0.2 V. The specification's row is held at 1 MHz only.

.. image:: spectrum.png
   :width: 70 %

Output spectrum of the model at -6 dBFS and 976.6 Hz over 2^16 clocks with a Hann window, at each corner,
with the parameters that the model bench measured there in the run on commit f0548bc. The grey line is the
10 kHz band edge. The SNDR reads 82.58 dB at tt, 83.43 dB at ss_cold, 83.31 dB at ss_hot and 83.58 dB at
ff_cold; with the present cells its worst is 82.57 dB at ff_cold (run on commit 4dd5dfc).

.. image:: sndr_level.png
   :width: 70 %

SNDR of the model against the input level, with the same parameters, tone, record length and noise seed.
The red line is the 80 dB of the sndr row. At tt the SNDR is 80.6 dB at -10 dBFS, 82.5 dB at -6 dBFS and
84.8 dB at -3 dBFS, and falls to 80.7 dB at -1 dBFS, where the loop nears overload. The -6 dBFS point differs
from the row's figure by a few hundredths of a dB because the row's tone is exactly half of full scale.

.. image:: mod_dc.png
   :width: 70 %

Bitstream density against the DC input, from the eleven transistor runs of the modulator bench in the run on
commit f0548bc. The red lines
are the +-0.04 limit of the density rows.

.. image:: ota1_layout.png
   :width: 70 %

The layout of OTA1, drawn by ``layout/ota1.py`` (:doc:`layout`).

Decimator
---------

``rtl/sinc3.sv`` decimates the bitstream by 128 with a third-order sinc filter, from 2.56 MHz to 20 kHz
words. Its timing, fill and verification are described in :doc:`decimator`.

========= ========= ===== ================================================================
Port      Direction Width Function
========= ========= ===== ================================================================
clk       input     1     modulator clock (2.56 MHz), rising edge
rst_n     input     1     synchronous reset, active low
bitstream input     1     dout, 1 for v = +1 and 0 for v = -1
data      output    22    unsigned word, held between valids
valid     output    1     asserted for one clock when data is new, once every 128 clocks
========= ========= ===== ================================================================

A settled word stands for the bitstream density d as data = (d + 1) 2^20, so an all-zeros stream reads 0, an
idle stream reads 2^20 and an all-ones stream reads 2^21. The first two words after reset are the filter's
fill and the third is the first full window.

Open items
----------

In the run of ``.ci/run`` on commit 4dd5dfc, with the present cells, every row is met wherever it has a
value, except the stretch row ``supply_spur``, which gates nothing. Three items remain open. The first two
are on the list of open items and lie outside the corners, and the third is that stretch row.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Bias at ff and 85 C
     - At ff, 85 C and 1.08 V, and at ff, 85 C and 1.32 V with worst-case passives, the bias cell's cascodes
       leave saturation by up to 122 mV and the OTAs' load cascodes by up to 98 mV. OTA1 still settles
       within the settling row there; the gain and margin rows were last run there on the design before
       OTA1's drivers were widened, and were met. The present OTA1 first stage cannot keep the cascodes
       saturated there and also settle within 100 ns at ss_hot (:doc:`crossings`, :doc:`failures`).
   * - Start-up outside the corners
     - Over the counted cycles, OTA1's output common mode sits 20 to 42 mV below vcm at ff, 85 C and 1.08 V
       and 38 to 60 mV below it at ff, 85 C and 1.32 V with worst-case passives, and both OTAs' common modes
       sit 32 to 44 mV above it at ss, -40 C and 1.08 V with best-case passives, outside the start-up row's
       30 mV band (``make crossings``, on the design before OTA1's drivers were widened; :doc:`crossings`).
   * - Supply spur (stretch)
     - The model's spur from 20 mV of ripple at fs - 2 kHz reads -66.88 dBFS at ss_cold against -80 dBFS
       (run of ``.ci/run`` on commit 4dd5dfc), because the model takes its supply coupling from the worst
       held state of x1, -0.49 V, where OTA1 rejects the rail least (:doc:`supply_rejection`, :doc:`model`).

Related documents
-----------------

* :doc:`design_review` lists the faults found in the plan and their fixes.
* :doc:`failures` records every design failure with its cause and fix.
* :doc:`layout` describes the OTA1 layout and its extraction.
* :doc:`noise` breaks the noise estimate down by contributor.
* :doc:`crossings` gives the block benches at the crossings of the ranges.
* :doc:`simulation_cost` records the CPU time of the modulator transient and of CI.
* :doc:`model` gives the model's equations and parameters, and :doc:`model_agreement` the agree bench.
