Behavioural model
=================

The model (``model/loop.py``) steps the loop of the modulator once a clock, with the limits of the circuit
that the block simulations give at one corner. The bench ``model`` (``benches/model.py``) takes those
parameters from its own block simulations (``benches/model_blocks.py``) and gives the sndr and supply_spur
rows. Every figure on this page comes from the model with parameters from the extracted OTA1 and the
schematics of the other blocks.

Equations
---------

States, inputs and decisions are in units of full scale, the 0.6 V differential reference (Vref). At clock k
the comparator decides v[k] = +1 when x2[k] >= 0 and -1 otherwise. In p1, OTA1 charges Cs2x to x1, and in
p2 both integrators take their charge:

.. code-block:: text

   x1s[k]   = S(x1[k]; Ts, B1p1, SR1) + Hvdd r(tk + T/2) / Vref
   x1[k+1]  = clip((1 - a1/A1) x1[k] + S(a1 (u[k] + n[k] + (Hvdd/Hsig) r(tk + T) / Vref - v[k]); Tt, B1, SR1), Vsw1)
   x2[k+1]  = clip((1 - (c2 + a2)/A2) x2[k] + S(c2 x1s[k] - a2 v[k]; Tt, B2, SR2), Vsw2)

with a1 = 1/4, c2 = 1/2 and a2 = 1/4 from the capacitor arrays of sc1 (8 units of Cs1 against 32 of Ci1) and
sc2 (2 units of Cs2x and 1 of Cs2d against 4 of Ci2), T the clock period, tk = kT, and clip() limiting a
state to the swing Vsw / Vref on either side. S is the step that an OTA completes in the time a phase
conducts. With tau = 1 / (2 pi B), a step D that |D| <= SR tau completes D (1 - exp(-t/tau)). A larger step
slews for t0 = |D|/SR - tau and then settles, and completes |D| - SR tau exp(-(t - t0)/tau) with the sign of D,
or SR t if t <= t0.

The rail ripple r(t) enters twice, sampled at the end of each phase. Held in p2, OTA1's output carries Hvdd
times the ripple, and integrator 2 samples that in p1. The charge that it leaves on Ci1 in p2 is counted as an
input error of Hvdd/Hsig times the ripple, where Hsig is the gain from the references to x1 in the same held
circuit. This is the input-referred ripple that the specification's PSRR row describes. It assumes that the
ripple reaches the integrator as the references do, and is several times larger than OTA1's own
input-referred share (beta Hvdd) would give.

With every parameter at its default (``Parameters()``), the model is the ideal loop of ``model/modulator.py``.
Its SQNR at -6 dBFS over 2^16 samples with a Hann window is 85.8 dB, the same as pydsm's simulateDSM on the
loop's state equations, whose NTF is (1 - z^-1)^2 (``tests/test_model_spectrum.py``). pydsm's realization of
the same NTF with a unity STF gives 84.1 to 85.8 dB for the same tone at other phases, as it quantizes a
different sequence.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Parameter
     - Symbol
     - Source in ``benches/model_blocks.py``
   * - DC gain of OTA1, OTA2
     - A1, A2
     - ``ota1_ol.sp`` and ``ota2_ol.sp`` held in p2, gain at 10 Hz
   * - beta GBW in p2, OTA1 and OTA2
     - B1, B2
     - unity crossing of the differential return ratio in ``held.inc`` held in p2, by the injection of the
       loop benches
   * - beta GBW of OTA1 in p1
     - B1p1
     - the same, held in p1 (OTA1 driving Cs2x)
   * - slew rate
     - SR1, SR2
     - steepest slope of each differential output, held in p2, towards its final value after the decision v
       turns over in 1 ns (an output step of a1 and a2 times 1.2 V). The step first reaches the output
       through the capacitors, so the slope is read after that dip
   * - output swing
     - Vsw1, Vsw2
     - a DC sweep held in p2 with a source in each summing node's DC path; the differential output at which
       the incremental gain has fallen to a tenth of its value near zero, the smaller of the two directions
   * - phase times
     - Tt, Ts
     - from the clock generator in the settling run of ``held.inc``, over the last clock cycle before the hold
       in p2: p2d on until p2b off, and p1d on until p1b off, each edge at 10 % of the supply from its off level
   * - noise a sample
     - n
     - ``noise.sp`` in both phases: the noise across the sampling capacitors in p1 and p2 added, and the in-band
       noise of integrator 1 (1 Hz to 10 kHz) times the OSR, so that the band holds what .noise gives
   * - supply coupling
     - Hvdd, Hsig
     - ``psrr.sp`` with its tone at fs - 2 kHz (2.558 MHz), held in p2 at each of the bench's five states of
       x1, with three mismatch samples (seeds 1, 2 and 3 of the kit's mismatch sections), and the state and
       sample of the largest Hvdd/Hsig kept

Every block simulation runs in the bench's own folder at its corner, and any that fails, or a parameter that
cannot be read, stops the bench with no figure.

Runs
----

The bench runs 1024 + 2^16 clocks from zero states with the input at -6 dBFS and 976.6 Hz (bin 25 of 2^16,
coherent) and noise seed 1, and counts the last 2^16. The sndr row takes the band from bin 3 (117 Hz) to
10 kHz with the three bins of the tone as signal. A second run of the same length has no input, 20 mV of
ripple at fs - 2 kHz and noise seed 2. Its spur is the power in the seven bins around 2 kHz, against a
full-scale sine.

Results
-------

The figures are from single runs of ``signoff sim signoff/modulator.toml model --corner CORNER -j 1``, with
OTA1 extracted and the other blocks as schematics. The tt, ss_hot and ff_cold runs are of commit 5c9a9f4, and
the ss_cold run of commit 12ef471, which only adds the reading of the coefficients (a1, c2 and a2 read 1/4,
1/2 and 1/4). A rerun at tt on commit b79ccff gave the same figures. Each run takes 3.6 to 3.9 minutes of
CPU, almost all of it in the two settling transients and the three psrr samples.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - OTA1, OTA2 DC gain (dB)
     - 71.2, 70.4
     - 68.5, 66.9
     - 66.3, 65.8
     - 75.2, 73.8
   * - beta GBW, OTA1 in p2 and p1, OTA2 (MHz)
     - 22.1, 31.0, 10.6
     - 25.0, 34.1, 12.0
     - 16.1, 21.7, 8.0
     - 32.3, 48.6, 14.7
   * - slew rate, OTA1, OTA2 (V/us)
     - 53.0, 103
     - 50.3, 67.4
     - 41.2, 65.5
     - 93.6, 126
   * - differential swing, OTA1, OTA2 (V)
     - 0.899, 0.919
     - 0.739, 0.739
     - 0.699, 0.699
     - 0.980, 1.020
   * - Tt, Ts (ns)
     - 183.4, 183.5
     - 183.0, 182.9
     - 177.7, 177.6
     - 187.2, 187.3
   * - noise a sample (uV rms)
     - 110.2
     - 89.6
     - 117.5
     - 100.2
   * - Hsig/Hvdd at 2.558 MHz, worst sample (dB)
     - 52.0 (seed 3)
     - 42.8 (seed 3)
     - 52.3 (seed 1)
     - 54.5 (seed 3)
   * - x1, x2 peak at -6 dBFS (V)
     - 0.410, 0.314
     - 0.404, 0.302
     - 0.406, 0.306
     - 0.406, 0.308
   * - sndr_db (row: at least 80)
     - 82.58
     - 83.43
     - 83.31
     - 83.58
   * - spur_dbfs (stretch row: at most -80)
     - -81.5
     - -72.4
     - -81.8
     - -84.1

The sndr row is met at every corner. The stretch row supply_spur is missed at ss_cold, where the worst of the
three mismatch samples rejects the rail by 42.8 dB at 2.558 MHz. Each SNDR is from one record with one noise
seed, and records with other seeds differ by a few tenths of a dB. The peaks of x1 and x2 are about half of
the smallest swing, so no state is clipped at -6 dBFS.

Planted fault
-------------

``tests/faults/sampling_capacitor_unit.patch`` draws the sampling capacitors of sc1 with the 0.25 pF unit of
sc2, so that Cs1 is 2 pF a side and a1 reads 0.125 while a2 stays 1/4. The loop then no longer has the NTF
(1 - z^-1)^2. One run of the model bench at tt on a patched copy of commit 12ef471 read 77.76 dB, against
the 80 dB of the sndr row (noise a sample 148.3 uV, x1 peak 0.242 V). The other corners were not run with
the fault.

A starved OTA1 was tried first, in scratch runs of the bench's block simulations at tt. The model's SNDR falls
below the row only when OTA1's slew rate is below about 2 V/us, and OTA1 stops working well before that: with
its tail a quarter as wide or the bias cell's reference device ten times as wide, OTA1's DC gain read below
unity, because its first-stage loads keep their current. With its second stage starved (the sink that biases
its replica ten times narrower) it still slewed at 30.5 V/us.

Estimates
---------

The noise is white and Gaussian. OTA1's flicker noise is counted by its in-band power from .noise, not by its
spectrum, and .noise of the held phases stands in for the noise of the clocked circuit. Settling is a single
pole with a slew limit from the start of the step. The dip that the DAC step sends through the capacitors
to the output before the OTA answers it is left out, although the OTA must slew back across it (at tt it
reaches 0.37 V against OTA1's 0.30 V step). Hvdd is
measured held in p2 and applied in p1 as well, and OTA2's own supply coupling is not modelled. Capacitor
mismatch, charge injection, comparator offset and hysteresis, and the settling of the reference and input
sources are not in the model.
