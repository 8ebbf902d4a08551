# tiadeltasigma

tiadeltasigma is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on
IHP SG13G2 for a pressure and humidity sensor chip. It digitises a 10 kHz band at 2.56 MHz (OSR 128) from a
1.2 V analog rail (1.08 to 1.32 V, -40 to 85 C) shared with noisy logic, so rejection of that rail is its
main figure. Both integrator OTAs use common-gate (cascode) compensation: each Cc returns through the source
of the first stage's PMOS cascode, which removes the right-half-plane zero of Miller compensation and keeps
the rail's path to the output behind a low impedance.

The loop is a Boser-Wooley modulator with two delaying integrators, a1 = 1/4, c2 = 1/2 and a2 = 1/4, so
V = z^-2 U + (1 - z^-1)^2 E. The input is u = (vinp - vinn)/0.6 V against a +-0.6 V differential reference
around 0.6 V, and the density of the bitstream is u.

```
                 +-----------------+        +-----------------+
 vinp, vinn ---->| sc1: Cs1, Ci1,  |  x1    | sc2: Cs2x, Cs2d |  x2     +-------------+
                 |  one-bit DAC    |------->|  Ci2, DAC       |-------->| comparator  |---+--> dout
 vrefp, vrefn -->|  OTA1           |        |  OTA2           |         | StrongARM + |   |
 vcm ----------->+-----------------+        +-----------------+         | SR latch    |   |
                        ^  ^                        ^  ^                +-------------+   |
                        |  +---------- v (q, qb) ---|--+------------------------------------+
                        |                           |
 clk --> clockgen: p1 p1d p2 p2d and complements ---+---> every switch, the CMFB, the comparator
 iref --> bias: nbias pcas pbias nbias2, and vcmi from vrefp and vcm ---> both OTAs, the top plates
```

## Blocks

Each leaf block is one hand-written SPICE subcircuit in `cells/`, with sg13_lv devices, cap_cmim capacitors
and rppd resistors. `cells/modulator.spice` is the top; the benches include it.

| cell | ports | contents |
|---|---|---|
| ota1, ota2 | vdd vss inp inn outp outn vcm nbias pcas pbias nbias2 p1 p1b p2 p2b | NMOS input pair, PMOS cascoded loads, PMOS common-source outputs with cascoded NMOS sinks, Cc to the cascode sources, switched-capacitor CMFB on the sinks, local common-mode loop on the first-stage loads |
| comparator | vdd vss inp inn clk q qb | StrongARM latch, buffered into a NAND set-reset latch; no static current |
| clockgen | vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db | cross-coupled NAND non-overlap generator with delayed phases |
| sc1 | vdd vss vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn q qb p1 p1b p1d p1db p2 p2b p2d p2db | Cs1 = 4 pF and Ci1 = 16 pF a side, bottom-plate switches, one-bit DAC |
| sc2 | as sc1, its inputs on x1 | Cs2x = 0.5 pF, Cs2d = 0.25 pF and Ci2 = 1 pF a side |
| bias | vdd vss iref vrefp vcm nbias pcas pbias nbias2 vcmi | cascode mirror from the 10 uA bench current; vcmi from an rppd divider between vrefp and vcm |
| modulator | vdd vss vinp vinn vrefp vrefn vcm clk iref dout | the top |

The sinc3 decimator that follows the modulator in the sensor's logic is `rtl/sinc3.sv` (SystemVerilog,
R = 128, 22-bit unsigned words at 20 kHz); `doc/decimator.rst` gives its ports, timing and verification.

## Results

OTA1 is drawn (`layout/ota1.py`) and every modulator bench that contains it simulates its extracted netlist
(capacitance only), and the other blocks are schematics with wire-load estimates. The figures are the worst
over the locked corners (tt, ss at 1.08 V and -40 C or 85 C, ff at 1.32 V and -40 C), from one run of
`.ci/run` (which runs `make check`) on a clean clone of commit 4dd5dfc, with an empty HOME. That run ended
SIGNOFF FAIL: two of its fifteen whole-modulator transients stopped with "timestep too small" (mod_dc at
ff_cold, din = +0.5, and agree at ss_cold), and the planted sampling-capacitor fault gave the model bench an
error in place of a failing sndr. The commits after it set xmu = 0.45 in the whole-modulator decks and let the
model's supply coupling take a state where it is held (Design failures, the last two notes); no full run of
`.ci/run` was made on them. The rows and their limits are the specification's, except model_step, which is
the project's own. "E" marks a figure with OTA1 extracted, and "M" a figure of the Python model.

| row | limit | worst | where | status |
|---|---|---|---|---|
| OTA1 differential PSRR at 1 MHz, worst of five held states of x1 and 30 mismatch samples | at least 40 dB | 43.76 dB | ss_cold, sample 20, x1 = -0.49 V | met, E, all 120 samples measured |
| OTA1 phase margin, worst unity crossing of both phases | at least 60 deg | 65.74 deg | ff_cold, p1 | met, E |
| OTA1 step settling to 0.1 %, worst of three steps (mid-range and near both swing edges) | at most 100 ns | 78.15 ns | ss_cold | met, E |
| OTA1 DC gain | at least 60 dB | 70.65 dB | ss_hot | met, E |
| OTA2 DC gain | at least 60 dB | 65.61 dB | ss_hot | met |
| OTA1 common-mode loop margin (CMFB and local loop) | at least 45 deg | 66.03 deg | ff_cold, local loop, p1 | met, E |
| OTA2 phase margin | at least 45 deg | 93.21 deg | ff_cold, p2 | met |
| OTA2 common-mode loop margin | at least 45 deg | 58.02 deg | ff_cold, local loop, p1 | met |
| density error at +-0.5 of full scale, 256 cycles | at most 0.04 | 0 | 7 of 8 runs; ff_cold, din = +0.5 stopped | no value at ff_cold +0.5, E |
| density error at -0.75, 0 and +0.75, tt | at most 0.04 | 0 | tt | met, E |
| start-up | at most 20 us | 6.368 us | ss_cold, din = +0.5 (7 of 8 runs) | no value at ff_cold +0.5, E |
| power at tt | at most 0.6 mW | 0.4682 mW | tt, din = +0.5 | met, E |
| in-band noise, an estimate from .noise (stretch) | at most 15 uV | 10.44 uV | ss_hot | met (stretch), E |
| comparator decides +-1 mV after full scale of the other sign | all four decisions | all four | every corner | met |
| comparator delay, clock to q, 1 mV decisions | at most 20 ns | 1.899 ns | ss_cold | met |
| clock generator non-overlap gap, every edge | at least 2 ns | 3.046 ns | ff_cold | met |
| clock generator phase order, every edge | every edge | every edge | every corner | met |
| clock generator supply current with its switch loads, tt | at most 40 uA | 6.235 uA | tt | met |
| bias supply current with the bench current, tt | at most 50 uA | 24.66 uA | tt | met |
| cascode headroom (Vds - Vdsat) of the bias cell and both OTAs, held in p1 | at least 0 mV | 5.39 mV | ss_hot, bias reference cascode | met, E |
| vcmi, held in p1 (stretch) | 0.68 to 0.72 V | 0.69986 V | tt | met (stretch), E |
| SNDR at -6 dBFS and 1 kHz, 10 kHz band | at least 80 dB | 82.57 dB | ff_cold | met, M with parameters from E |
| model against transistors, density at +0.3 of full scale over cycles 24 to 279 | at most 0.02 | 0 | tt, ss_hot, ff_cold; ss_cold stopped | no value at ss_cold, M and E |
| model against transistors, one-step error of x1 and x2 over the same cycles (the project's own) | at most 0.005 | 0.00206 | ss_hot; ss_cold stopped | no value at ss_cold, M and E |
| supply spur from 20 mV at fs - 2 kHz, worst held state (stretch) | at most -80 dBFS | -66.88 dBFS | ss_cold | missed (stretch), M with parameters from E |
| sinc3 self-checking bench, failed comparisons | 0 | 0 | RTL | met |
| sinc3 reset test, unknown outputs | 0 | 0 | RTL | met |
| sinc3 flow: setup slack, slow library, 5 % derate | at least 0 | 381.86 ns | slow | met |
| sinc3 flow: hold slack, fast library, 5 % derate | at least 0 | 0.104 ns | fast | met |
| sinc3 flow: derate in the timing | at least 5 % | 5 % | both | met |
| sinc3 flow: detailed route violations | 0 | 0 | routed block | met |

The sign-off plants three faults in copies of the project, each to make its row fail. In the run above the
first and the third were caught and the second gave an error (see above):
`tests/faults/input_pair_minimum_length.patch` (OTA1's input pair at the kit's minimum length) fails ota1_pm,
`tests/faults/sampling_capacitor_unit.patch` (sc1's sampling capacitors at sc2's smaller unit) fails the
model's sndr row, and `tests/faults/integrator_too_narrow.patch` (the decimator's third integrator a bit
short) fails sinc3_bench.

OTA1 alone (`signoff run signoff/ota1.toml`, in the same run): DRC has no violation, LVS matches (64 devices,
15 ports), and the ota1_alone row (DC gain of the extracted OTA1 in its open-loop deck, at least 60 dB) reads
66.26 dB worst (ss_hot). The planted layout fault, `tests/faults/layout_cc_first_stage.patch`, is refused by
the layout-against-schematic match that `make layout` runs.

`doc/datasheet.rst` is the datasheet. `doc/layout.rst` describes the layout, `doc/noise.rst` the noise
estimate by contributor, `doc/model.rst` the model, `doc/model_agreement.rst` the agree bench,
`doc/decimator.rst` the decimator and its flow, `doc/simulation_cost.rst` the CPU time of the transistor
runs and of CI, and `doc/design_review.rst` and `doc/failures.rst` the faults found and their fixes.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice, Magic,
Netgen, Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts (found through `FLOW_HOME`), KLayout's
Python module and the IHP SG13G2 kit under `PDK_ROOT`. The model's test compares it with pydsm, which
`.ci/run` installs. Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that
every failing item is on the list of open items in `signoff/pending`.

Run the modulator at the typical corner on a DC input and print its density (`din` is the input as a share
of full scale):

    make run DIN=0.3

It prints `progress: T of 111.375 us simulated` every 8000 time points (about a minute) while ngspice runs,
then the figures (tt, OTA1 extracted, every other block a schematic). On a fresh clone it took 762 s of wall
time and 762 CPU-seconds, layout included, where the deck before the time-step guide took 1606 s side by side
(`doc/simulation_cost.rst`, Time).

Run the tests, which are the project's own measurement tests, the OTA1 layout with its rule measurement
(`layout/rules.py`), and the whole sign-off of both configurations:

    make check

The whole `.ci/run` (package installation, tests, layout and both sign-offs) took 52.6 minutes of wall time
and 22304 CPU-seconds on 8 cores in one run on a clean clone of commit ee2f781, and 54.3 minutes and 22344
CPU-seconds in a second run on a clean clone of commit 1b8eb7e, with the same figures. Fifteen 280-cycle transistor
runs of the whole modulator (eleven of mod_dc, four of agree) take 830 to 1105 CPU-seconds each, two thirds
of it. This is more than the 30 minutes that the specification aims at; `doc/simulation_cost.rst` gives CI's
CPU time by bench and records the settings tried.

`make layout` writes `build/layout/ota1.gds` and measures it. `make crossings` runs each block's shortest
bench at the crossings of the specification's ranges (`crossings/crossings.toml`), outside the sign-off.
`make ron` prints the switch on-resistances at ss_cold.
`make datasheet` writes the characteristics table of `doc/datasheet.rst` from a sign-off report (`REPORT`,
named `RUN_NAME`) and its plots from run folders (`RUNS`). The plots need matplotlib, which the target
installs in `build/venv`. `make psrr_sweep` runs the psrr deck of the worst mismatch sample of a sign-off run
(`PSRR_RUN`) again from 100 kHz to 10 MHz for the datasheet's PSRR plot.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | the blocks as SPICE subcircuits |
| `layout/` | the OTA1 layout script, its plot, the rule measurement, and the merge of the extracted netlist's parallel fingers (`reduce.py`, `magic.toml`) |
| `rtl/` | the sinc3 decimator |
| `flow/` | the OpenROAD flow script of the decimator (`run.py`), its settings, constraints and timing report |
| `tb/` | the decimator's self-checking testbench and its Icarus reset test, with the command that runs them |
| `model/` | the Python model: the ideal loop, the loop with the circuit's limits (`loop.py`), its spectrum and SNDR, and the model's own sinc3 |
| `crossings/` | the corners at the crossings of the ranges, for `make crossings` |
| `benches/` | ngspice testbenches, the shared held-phase circuit `held.inc`, the whole-modulator circuit `modulator_dc.inc` that mod_dc and agree share, and the Python measurement code they use (`waves.py`, `loopgain.py`, `loop.py`, `held.py`, `noise.py`, `agree.py`, `model_blocks.py` with the model's command bench `model.py`, and `psrr_sweep.py` for the datasheet), and `gate_loads.py`, which writes the gate loads of the clock generator and comparator benches from the cells |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | tests of the measurement code (`tests/cases/` holds their inputs) and planted faults (`tests/faults/`) |
| `doc/` | the datasheet with its table and plots (`datasheet.py`), the design review table, the notes on design failures, the layout, the noise estimate, the crossings, the decimator, the model, the model agreement and the simulation cost of mod_dc and agree |
