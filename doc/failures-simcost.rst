Looser tolerances stop the modulator transient
----------------------------------------------
Every setting of mod_dc looser than gear at reltol = 3e-4 and trtol = 7 stopped with "timestep too small"
and trouble at node vdd, 2 to 41 us into the run, each time while a clock phase driver switched in the first
20 ns after a clock edge. Raising itl4 to 50, gmin to 1e-10, pivrel to 1e-2, adding a 1e12 Ohm shunt on every
node, switching to KLU, or replacing the rppd resistors by ideal ones in a scratch copy did not move the
failure. The settings tried were reltol = 1e-3 (with trtol 7 or 20), and reltol = 3e-4 with trtol = 10 or 20 and a
5 or 20 ns maximum step, all at tt with din = 0.5 on the schematic (runs new_tt, v1 to v5, c1, q1, q6, q7 and
diag under build/simcost). The cause was not found, so the deck keeps the landed tolerances (Simulation
cost, Settings tried).

Held operating point at ss_cold
-------------------------------
The bias bench, which takes its operating point from a transient that reaches the held phase, found no
operating point at ss_cold in either phase: ngspice fell back to a transient operating point, which stopped
with "timestep too small" at node vdd. The ota1_ol bench of the same flow failed at ss_cold on the same cells
(run bias_ss_cold, bias_p2_ss_cold and ota1_ol_ss_cold under build/simcost). The fix is not made. The bias
rows at ss_cold stand open.

OTA1 output common mode in p1 at ss_cold
----------------------------------------
In the reference run of mod_dc at ss_cold (din = 0.5, reltol = 1e-4 with a 1 ns step, schematic, run
dc_ref.ss_cold under build/simcost), the output common mode of OTA1 sat 74 to 98 mV above vcm at the end of
every p1 to the end of the run, and within 6 mV of it at the end of p2. OTA2's sat 17 to 20 mV above.
startup_us therefore reads 126.09 us against the 20 us row, and the mod_dc deck itself reads the same
(run new_ss_cold). At tt both read 3.63 us. The cause
was not looked into and no fix is made.
