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
