Bias bench probes lost on the extracted OTA1
--------------------------------------------
The bias bench read OTA1's cascodes by their schematic names (xcas_p and xcas_n). The extracted OTA1 splits
each cascode into 32 single-finger devices named X0, X1 and so on, so those names no longer existed, and the
deck's labels (such as xbias.xref_cas in an echo line) were read by the probe check as lost nets, which
stopped the bench before ngspice ran (``signoff sim signoff/modulator.toml bias --corner ss_cold``, run
bias_ss_cold_before under build/biasfix). bias.py now finds every device of each cascode in the simulated
netlist by its drain, gate, source and model, writes one probe for each, and fails when a cascode has none.
The labels name devices with slashes (xota1/x0), which the probe check does not read as nets.

Held operating point far from the settled state
-----------------------------------------------
With the probes fixed, the bias bench still found no operating point in p1, at tt as well as at ss_cold.
Direct iteration from the settled state went to NaN and ngspice fell back to a transient operating point
(runs bias_tt and bias_ss_cold under build/biasfix, OTA1 extracted). The output common modes at the end of
the settling transient were close to vcm (OTA1 17 mV and OTA2 11 mV above at tt, 32 mV and 20 mV above at
ss_cold). OTA2's differential output was not: x2p and x2n sat at 0.916 V and 0.306 V at tt (0.819 V and
0.422 V at ss_cold). The dc paths of the held deck close each integrator differentially, so its operating
point has both integrators at zero. Allowing source stepping in a scratch copy of the tt deck reached that
point, with x2p and x2n both at 0.614 V and the summing nodes at vcmi (scratch run diag_gmin). The settled
state was therefore about 0.3 V from the solution on each of OTA2's outputs. The cause was the bench logic
for v, which alternated from -1 in every cycle. x1 then returned to zero after each pair of cycles, but sat
at one step of a1 in half the cycles, which x2 integrated to a drift of one step a pair. v now runs in groups
of four (-1, +1, +1, -1, and the last group reversed so that v ends at +1 as before), which returns both
integrators to zero after each group. The change is in the bench logic shared by every held deck.

Bench decisions inside p2 at ss_hot
-----------------------------------
With the grouped decisions, the bias bench still found no operating point at ss_hot, where x1 and x2 ended
the transient at -0.102 V and -0.603 V. Cycle by cycle, x1 stepped by about 0.09 V in every p1 in which v
changed, and not otherwise (scratch transient traj_ss_hot under build/biasfix). The bench logic changed v
5 ns after the rising clock edge, while at ss_hot p2 falls 8.5 ns and p2d 13.5 ns after it (scratch
transient clk_ss_hot), so the reference switches integrated part of the new decision. In the modulator the
comparator is clocked by p1 and cannot change q before p2d has fallen. The bench now changes v a quarter
period after the edge, and at ss_hot x1 and x2 end at -0.3 mV and -1.4 mV (run bias_ss_hot).
The psrr deck has its own bench logic with the same 5 ns decision time. It was not changed and not run again.
