Looser tolerances stop the modulator transient
----------------------------------------------
Every setting of mod_dc looser than gear at reltol = 3e-4 and trtol = 7 stopped with "timestep too small"
and trouble at node vdd, 2 to 13 us into the run, each time while a clock phase driver switched in the first
20 ns after a clock edge. Raising itl4 to 50, gmin to 1e-10, pivrel to 1e-2, adding a 1e12 Ohm shunt on every
node, switching to KLU, or replacing the rppd resistors by ideal ones in a scratch copy did not move the
failure. The settings tried were reltol = 1e-3 (with trtol 7 or 20), and reltol = 3e-4 with trtol = 20 and a
5 or 20 ns maximum step, all at tt with din = 0.5 on the schematic (runs new_tt, v1 to v5, q1, q6, q7 and
diag under build/simcost). The cause was not found, so the time step stays under the landed tolerances and
the cost was cut elsewhere (doc/simulation_cost.rst).

Held operating point at ss_cold
-------------------------------
The bias bench, which takes its operating point from a transient that reaches the held phase, found no
operating point at ss_cold in either phase: ngspice fell back to a transient operating point, which stopped
with "timestep too small" at node vdd. The ota1_ol bench of the same flow failed at ss_cold on the same cells
(run bias_ss_cold, bias_p2_ss_cold and ota1_ol_ss_cold under build/simcost). The fix is not made. The bias
rows at ss_cold stand open.
