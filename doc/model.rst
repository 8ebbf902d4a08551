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
ripple reaches the integrator as the references do, and is about five times larger than OTA1's own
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
     - from the clock generator in the p2 settling run of ``held.inc``: p2d on until p2b off, and p1d on until
       p1b off, each edge at 10 % of the supply from its off level
   * - noise a sample
     - n
     - ``noise.sp`` in both phases: the noise across the sampling capacitors in p1 and p2 added, and the in-band
       noise of integrator 1 (1 Hz to 10 kHz) times the OSR, so that the band holds what .noise gives
   * - supply coupling
     - Hvdd, Hsig
     - ``psrr.sp`` with its tone at fs - 2 kHz (2.558 MHz), held in p2, with three mismatch samples (seeds 1, 2
       and 3 of the kit's mismatch sections) and the sample of the largest Hvdd/Hsig kept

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

The figures are from ``signoff sim signoff/modulator.toml model --corner CORNER -j 1``, one run at each corner
listed. The corners not listed were not run.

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
