Held-phase operating points by retry
-------------------------------------
The held-phase decks searched their operating point by gmin and source stepping, and a failed run was tried
again with another shunt or gmin, so different corners and samples were measured by different circuits. Each
held deck now follows a transient from the supply ramp with the real clock into its held phase (six cycles
with v alternating, so x1 ends near zero), takes every node voltage at its end as a .nodeset, and finds its
operating point by direct iteration from there. gmin and source stepping are switched off, and a log that shows
any fallback fails the bench. ota1_ol, ota2_ol, noise and both loop benches converge this way at tt, ss_cold,
ss_hot and ff_cold.

Sampled noise twice the kT/C estimate
-------------------------------------
The sampled part of the noise estimate read 14.9 uV at ss_hot against 8.8 uV for 2kT/Cs1 in each phase. The
per-source split of the noise bench showed that the noise across Cs1 in p2 was 148 uV, of which about 120 uV
came from OTA1. The cascode devices gave as much as the input pair, because Cc holds the cascode sources at
high frequency and their noise current then reaches the first-stage output whole. OTA1 and the integrator 1
capacitors were doubled, Cc raised to 3 pF and the input pair widened to 100/4 um. The estimate is 11.6 uV at
ss_hot.

Long input pair and OTA1's p1 margin
------------------------------------
A longer OTA1 input pair (75/6 um, for flicker noise) took the differential margin in p1 at ff_cold from
79 to 26 deg, with the crossover moved from 68 to 104 MHz and the return ratio flattening above 30 MHz. The
pair stays at L = 4 um and was widened instead.

Common-mode margins of both OTAs
--------------------------------
With wire-load estimates inside the OTAs, OTA1's local common-mode loop read 45.6 deg in p1 at ff_cold and
OTA2's 48.2 deg, with the switched-capacitor CMFB loop crossing at nearly the same frequency (4.5 to 5.9 MHz),
so a capacitor that slowed one loop took margin from the other. The sense devices of the local loop loaded gp
and gn with 8/2 um gates. Shorter sense devices of the same W/L (OTA1 4/0.5 um, OTA2 2/0.5 um) and a larger Cc
(OTA1 3 pF, OTA2 0.75 pF) lowered both crossovers together, and the worst common-mode margin at ff_cold is now
58.6 deg for OTA1 and 58.3 deg for OTA2.

Device totals in the noise summary
----------------------------------
ngspice's integrated noise summary prints a total for each device next to its sources. For the kit's MOS and
rppd models these totals are not the sum of the sources, and their sum exceeded the circuit total twenty
times over. The per-source input noise values repeat the output noise. The noise bench therefore reads the
sources alone, checks that they add up to the circuit total, and splits the in-band input noise by each
source's share of the output noise.
