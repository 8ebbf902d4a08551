In-band noise
=============

The input-referred noise of the modulator is set by integrator 1. Each side samples the input on Cs1 = 4 pF
(eight 0.5 pF cap_cmim units) in p1 and moves the charge into Ci1 in p2, with OTA1 on the summing nodes. Noise
that enters after integrator 1 is shaped by the loop and is negligible in the band.

ngspice has no periodic noise analysis, so the figure is an estimate from .noise with the circuit held in each
phase. Every figure on this page comes from the schematics, one run of the noise bench a corner, on the
cells of commit 8019909::

    signoff sim signoff/modulator.toml noise --corner CORNER -j 1

Each held phase starts from the operating point that a transient from the supply ramp reaches with the real
clock.

Method
------

The bench takes two terms, both referred to the differential input.

The sampled term is the noise voltage across both sampling capacitors (bottom plate to top plate, p side minus
n side), integrated from 10 kHz to 100 GHz in each held phase. This is the variance of the charge that the
phase leaves on Cs1. Once sampled, it is white from 0 to fs/2, so 1/OSR of it falls in the band. Both phases
count, p1 when the input is sampled and p2 when the charge is transferred.

The in-band term is OTA1's own input noise from 1 Hz to 10 kHz. The summing nodes are driven through large
capacitors so that the integrator does not accumulate its leakage noise, which the sampled circuit does not
do. This term is almost all flicker noise of the OTA1 input pair and loads.

Each noise source is assigned to a group by its device name:

============================ ==============================================================================
Group                        Devices
============================ ==============================================================================
sampling, p1 and p2          the switches of sc1 and the 500 Ohm source resistors of the bench
OTA1 thermal, OTA1 flicker   every device of OTA1, split by the kind of noise
OTA2                         every device of OTA2
references and bias          the 50 Ohm reference and vcm sources, the bias cell with its vcmi divider
other                        everything else (sc2, clock generator, comparator, capacitor series resistance)
============================ ==============================================================================

Contributors
------------

All values are in uV rms, input-referred, from 1 Hz to 10 kHz. The groups add in power to the total.

=========================== ======== ======== ======== ========
Contributor                 tt       ss_cold  ss_hot   ff_cold
=========================== ======== ======== ======== ========
sampling, p1                4.51     4.06     4.88     4.13
sampling, p2                4.43     4.01     4.68     4.04
OTA1 thermal                8.07     5.51     8.08     7.75
OTA1 flicker                4.06     3.50     4.83     3.23
OTA2                        0.07     0.05     0.05     0.08
references and bias         1.26     0.91     1.16     1.30
other                       0.12     0.07     0.10     0.14
sampled term                10.32    7.97     10.58    9.75
in-band term                4.08     3.52     4.88     3.24
total (vn_uvrms)            11.10    8.72     11.65    10.28
=========================== ======== ======== ======== ========

OTA1's thermal noise is almost all sampled in p2. Its share of the in-band term is below 1 uV at every corner.
The worst corner is ss_hot, at 11.65 uV against the 15 uV of the stretch row (10.35 uV with the present sizes,
below).

Extracted OTA1 with the present sizes
-------------------------------------

The tables on this page are from the schematics of commit 8019909, with OTA1's drivers at L = 0.5 um and its
Cc at 3 pF. The drivers are now at 0.8 um and Cc is 3.7 pF, for the differential margin. The noise bench was
rerun on the extracted OTA1 with these sizes at ss_hot (``build/ota1pm/noise_ss_hot``), and the full sign-off
run (``make check`` on a clean clone) then ran it at every corner. Its totals are 9.69 uV at tt, 7.90 uV at
ss_cold, 10.35 uV at ss_hot and 8.80 uV at ff_cold, all at most the 12 uV aimed at.

=========================== ======== ======== ========
ss_hot, uV rms              before   now      change
=========================== ======== ======== ========
sampling, p1                4.88     4.87     -0.01
sampling, p2                4.68     4.27     -0.41
OTA1 thermal                8.08     6.37     -1.71
OTA1 flicker                4.83     4.84     0.01
references and bias         1.16     1.06     -0.10
sampled term                10.58    9.13     -1.45
in-band term                4.88     4.87     -0.01
total (vn_uvrms)            11.65    10.35    -1.30
=========================== ======== ======== ========

The larger Cc lowers OTA1's noise across Cs1 in p2 from 106.2 to 87.3 uV. The flicker term is set by the input
pair, which did not change.

Sampled noise against kT/C
--------------------------

The usual hand figure is kT/Cs on each side in each phase, so 2kT/Cs across both capacitors a phase and
4kT/(Cs OSR) in the band for both phases. Cs moves with the corner's capacitor model (4.02 pF at tt, 4.42 pF
at the ss corners, 3.62 pF at ff_cold).

============================================== ======== ======== ======== ========
Across both sampling capacitors, uV rms        tt       ss_cold  ss_hot   ff_cold
============================================== ======== ======== ======== ========
2kT/Cs, one phase                              45.4     38.1     47.3     42.1
p1, bench                                      51.1     45.9     55.2     46.8
p1, bench, with the PMOS excess removed        45.6     38.4     47.7     42.2
p2, bench                                      105.0    77.7     106.2    99.9
p2, switches and source resistors              50.2     45.4     52.9     45.7
p2, OTA1                                       91.2     62.1     91.1     87.6
p2, references, bias and the rest              14.4     10.4     13.2     14.8
4kT/(Cs OSR), both phases, input-referred      5.67     4.77     5.91     5.27
sampled term, bench, input-referred            10.32    7.97     10.58    9.75
============================================== ======== ======== ======== ========

The sampled term is close to twice the hand figure at every corner. Two causes account for the difference, and
the split by source in each run's integrated noise summary shows both.

In p1 only the switches and the source resistors make noise across Cs1, and they give 1.11 to 1.20 times the
rms of 2kT/Cs. The sg13_lv PMOS card sets the thermal noise factor of PSP (fnto) to 1.85, where the NMOS card
has 1.0, so a PMOS switch at zero drain voltage makes 1.85 times the noise of a resistor of its on-resistance.
Note that this breaks the equipartition that gives kT/C. With the PMOS sources divided by 1.85, p1 agrees with
2kT/Cs within 1.6 % in power at every corner. The top-plate switches to vcmi are PMOS alone, and they give 30
to 38 % of p1 in power.

In p2 the top plates sit on the summing nodes, and OTA1's input noise appears across Cs1 over the closed-loop
bandwidth of integrator 1. It gives 88 to 91 uV (62 uV at ss_cold), 1.6 to 2.1 times the rms of 2kT/Cs. The
PMOS cascodes give 1.25 to 1.46 times the power of the NMOS input pair, because Cc holds the cascode sources
at high frequency, and the induced gate noise of the pair and cascodes adds about a quarter more in power. The
switches of p2 give 0.69 to 0.85 times 2kT/Cs in power once the PMOS excess is removed. Above the loop
bandwidth the summing node is not held, and the switch noise then divides between Cs1 and the capacitance at
the summing node.

At ss_hot the sampled term of 10.58 uV is made up, in power, of the hand figure (5.91 uV), OTA1 in p2 (8.05
uV), the PMOS excess of both phases (3.8 uV) and the references and bias in p2 (1.2 uV), less the filtering of
the switch noise in p2 (2.0 uV).

Budget
------

A -6 dBFS sine is 212 mV rms, so an SNDR of 80 dB allows 21.2 uV rms of noise and distortion in the band. The
quantisation noise of the ideal loop at -6 dBFS is 11.5 uV (an SQNR of 85.3 dB). That figure comes from a
sample-by-sample run of the ideal difference equation, not from a bench of this project, and the model will
measure it again.

========================================= ======== ======== ======== ========
                                          tt       ss_cold  ss_hot   ff_cold
========================================= ======== ======== ======== ========
circuit noise, uV rms                     11.10    8.72     11.65    10.28
with 11.5 uV of quantisation noise        15.98    14.43    16.37    15.42
SNDR at -6 dBFS, noise alone, dB          82.5     83.4     82.3     82.8
========================================= ======== ======== ======== ========

The worst corner leaves 4.8 uV, or 2.3 dB of SNDR, for distortion, DAC and clock errors and the noise of the
later stages. Note that the bench counts from 1 Hz, where the SNDR counts from the first bins of its FFT (near
100 Hz), so the flicker term here is slightly pessimistic for the SNDR.