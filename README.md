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
| sc1 | vdd vss vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn q qb p1 p1b p1d p1db p2 p2b p2d p2db | Cs1 = 2 pF and Ci1 = 8 pF a side, bottom-plate switches, one-bit DAC |
| sc2 | as sc1, its inputs on x1 | Cs2x = 0.5 pF, Cs2d = 0.25 pF and Ci2 = 1 pF a side |
| bias | vdd vss iref vrefp vcm nbias pcas pbias nbias2 vcmi | cascode mirror from the 10 uA bench current; vcmi from an rppd divider between vrefp and vcm |
| modulator | vdd vss vinp vinn vrefp vrefn vcm clk iref dout | the top |

## Results

Every figure below comes from the schematics (no block is drawn or extracted yet), from the worst corner of
the locked corners (tt; ss at 1.08 V and -40 C or 85 C; ff at 1.32 V and -40 C). The rows and their limits
are the specification's. Unless noted, the run is `signoff run signoff/modulator.toml`.

| row | limit | worst | where | status |
|---|---|---|---|---|
| OTA1 differential PSRR at 1 MHz, worst of 30 mismatch samples | at least 40 dB | 55.98 dB | ss_hot, one sample | open: one ss_cold sample finds no operating point |
| OTA1 phase margin, worse phase | at least 60 deg | 76.2 deg | ff_cold, p1 | met on the schematic |
| OTA1 step settling to 0.1 % | at most 100 ns | 59.7 ns | ss_hot | met on the schematic |
| OTA1 DC gain | at least 60 dB | 65.1 dB | ss_hot | met on the schematic |
| OTA2 DC gain | at least 60 dB | 65.9 dB | ss_hot | met on the schematic |
| OTA1 common-mode loop margin (CMFB and local loop) | at least 45 deg | 46.8 deg | ff_cold, local loop, p1 | met on the schematic |
| OTA2 phase margin | at least 45 deg | 80.6 deg | ff_cold, p1 | met on the schematic |
| OTA2 common-mode loop margin | at least 45 deg | 44.87 deg | ff_cold, local loop, p1 | missed, open |
| density error at +-0.5 of full scale, 256 cycles | at most 0.04 | 0 | every corner | met on the schematic |
| density error at -0.75, 0 and +0.75, tt | at most 0.04 | 0 | tt | met on the schematic |
| start-up | at most 20 us | 126.09 us | ss_cold, din = 0.5 | missed, open: OTA1's output common mode sits 74 to 98 mV above vcm at the end of p1 (`signoff sim` run, mod_dc at ss_cold) |
| power at tt | at most 0.6 mW | 0.315 mW | tt | met on the schematic |
| in-band noise, an estimate from .noise (stretch) | at most 15 uV | 17.7 uV | ss_hot | missed (stretch, gates nothing) |
| SNDR, model agreement, supply spur, sinc3, flow | | | | not built, open |
| comparator decides +-1 mV after full scale of the other sign | all four decisions | all four | every corner | met on the schematic |
| comparator delay, clock to q, 1 mV decisions | at most 20 ns | 1.899 ns | ss_cold | met on the schematic |
| clock generator non-overlap gap, every edge | at least 2 ns | 3.046 ns | ff_cold | met on the schematic |
| clock generator phase order, every edge | every edge | every edge | every corner | met on the schematic |
| clock generator supply current with its switch loads, tt | at most 40 uA | 6.235 uA | tt | met on the schematic |
| bias supply current with the bench current, tt | at most 50 uA | 24.58 uA | tt | met on the schematic |
| bias cascode headroom (Vds - Vdsat), held in p1 | at least 0 mV | 5.39 mV | ss_hot, xbias/xref_cas | met, OTA1 extracted |
| vcmi, held in p1 (stretch) | 0.68 to 0.72 V | 0.69986 V | tt, ss_cold and ff_cold (0.69989 V at ss_hot) | met (stretch), OTA1 extracted |

The noise estimate comes from `signoff sim signoff/modulator.toml noise` at each corner: 13.1 uV at ss_cold,
15.2 uV at ff_cold, 16.7 uV at tt and 17.7 uV at ss_hot, of which 14.6 uV at tt is the sampled (kT/C-like)
part. The PSRR figures come from `signoff sim signoff/modulator.toml psrr`, 30 fixed-seed mismatch samples at
each corner; without mismatch the PSRR is 69 dB at tt, set by the held DAC state, which is not symmetric.
The comparator, clock generator and bias figures come from `signoff sim signoff/modulator.toml BENCH
--corner C`, one corner at a time. The bias bench simulates OTA1 from its extracted layout and reads every
finger of each cascode. Its least headroom per corner is 28.34 mV at tt (bias cell, nbias2 cascode),
132.14 mV at ss_cold (OTA2 cascode), 5.39 mV at ss_hot (bias cell, reference cascode) and 21.98 mV at
ff_cold (bias cell, nbias2 cascode). OTA1's cascodes read 44.78, 136.67, 35.84 and 55.45 mV.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice and the
IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every failing item is on the list of open items in `signoff/pending`.

Run the modulator at the typical corner on a DC input and print its density (`din` is the input as a share
of full scale):

    make run DIN=0.3

Run the tests, which are the project's own measurement tests and the whole sign-off on every configuration:

    make check

A whole `make check` takes about an hour on 8 cores, most of it the eleven 320-cycle runs of mod_dc. The
sign-off also plants one circuit fault, `tests/faults/input_pair_default_length.patch`, in a copy of the
project, and the ota1_gain row must fail with it.

`make ron` prints the switch on-resistances at ss_cold.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | the blocks as SPICE subcircuits |
| `benches/` | ngspice testbenches, the shared held-phase circuit `held.inc`, and the Python measurement code they use (`waves.py`, `loopgain.py`, `loop.py`, `held.py`, `noise.py`), and `gate_loads.py`, which writes the gate loads of the clock generator and comparator benches from the cells |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | tests of the measurement code (`tests/cases/` holds their inputs) and planted faults (`tests/faults/`) |
| `doc/` | the design review table, the notes on design failures and the simulation cost of mod_dc |
