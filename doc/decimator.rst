Sinc3 decimator
===============

``rtl/sinc3.sv`` decimates the bitstream by R = 128 with a third-order sinc (CIC) filter, from 2.56 MHz to
20 kHz words. Three integrators run at the clock rate, a 7-bit phase counter picks every 128th clock, and
three combs run at the word rate. Every stage is 22 bits wide and wraps modulo 2^22, and the combs undo the
wrap of the integrators. The bitstream enters as 0 and 1, so the DC gain is R^3 = 2^21 and the output is
unsigned. Full scale therefore fits in 22 bits, and 21 would not be enough.

Ports
-----

========= ========= ===== ================================================================
Port      Direction Width Function
========= ========= ===== ================================================================
clk       input     1     modulator clock (2.56 MHz), rising edge
rst_n     input     1     synchronous reset, active low
bitstream input     1     modulator output, 1 for v = +1 and 0 for v = -1
data      output    22    unsigned word, held between valids
valid     output    1     asserted for one clock when data is new, once every 128 clocks
========= ========= ===== ================================================================

Output format
-------------

A settled word stands for the bitstream density d (-1 to +1) as data = (d + 1) 2^20. An all-zeros stream
reads 0, an idle stream (d = 0) reads 2^20 and an all-ones stream reads 2^21.

Timing and fill
---------------

Counting the first rising edge with rst_n high as edge 0, valid is asserted after edges 127, 255, 383 and so
on, together with the new word. The word that comes with valid after edge k covers the bits taken at edges up
to k - 2. The filter's impulse response is 3R - 2 = 382 clocks long, so the first two words after reset are
the fill and the third is the first full window. Reset clears the integrators, combs, phase counter, data
and valid. A reset asserted in mid-stream restarts the fill, and a word that falls due on a clock with rst_n
low is not given.

The combs take the third integrator's sum as it is written, one adder ahead of its register. Taking the
register itself would delay every word by one more clock, and the third word after reset would then read one
count short of full scale.

Verification
------------

Every figure below comes from the RTL in Icarus Verilog 13.0 (``iverilog -g2012``). Logic is simulated at
one corner, and its timing corners belong to the flow. The figures are from one run on the code of commit
22ce2d9::

    signoff sim signoff/modulator.toml sinc3 sinc3_reset -j 1 --out build/sinc3/run

The model's own sinc3 (``model/sinc3.py``) is three running sums, decimation at the last bit of each block,
and three differences, all modulo 2^22. Its bitstreams come from ``model/modulator.py``, the ideal loop of
the modulator (a1 = 1/4, c2 = 1/2, a2 = 1/4, v = sign(x2)) stepped one clock at a time on a seeded input.

The ``sinc3`` bench (``tb/sinc3.py bench``) writes the stimulus and the expected words with
``tb/sinc3_vectors.py`` into its run folder, compiles ``tb/sinc3_tb.sv`` with the RTL, and runs it. The
testbench reads rst_n and the bit for each clock, and checks the outputs after every rising edge. A failure
is a word whose data differs from the model's, a word that is expected and has no valid, a valid that comes
with no word expected, or an unknown valid. A late or early valid therefore counts twice. The stimulus is
27997 clocks long with 217 expected words. It holds six stretches with rst_n high, each after a reset of 1
to 5 clocks with random bits:

======= ====== ===== ========================================================================
Stretch Clocks Words Contents
======= ====== ===== ========================================================================
1       3072   24    all ones, all zeros and all ones, 8 words each, with every integrator wrapping
2       1024   8     all zeros, then all ones
3       21180  165   ideal loop at DC -0.9, -0.5, 0, +0.3, +0.7 and +0.9 (2048 clocks each), on a
                     sine of 0.8 at fs/512 (8192 clocks), then on a sine of 0.5 at fs/700 up to a
                     reset at clock 60 of a block
4       639    4     the same sine up to a reset on the clock that would raise valid
5       768    6     the same sine up to a reset on the clock after a word
6       1297   10    the same sine, ending in mid-block
======= ====== ===== ========================================================================

The ``sinc3_reset`` bench (``tb/sinc3.py reset``) runs ``tb/sinc3_reset_tb.sv``. The registers have no initial
value, and the test stops without a count if the outputs are known before the first clock. rst_n is held low for 8
clocks, with the bitstream unknown for 4 and toggling for 4, and then 8192 clocks follow on a seeded random
bitstream. An unknown is any clock, from the first edge in reset on, after which data or valid has an x or z
bit.

The planted logic fault (``tests/faults/integrator_too_narrow.patch``) declares the third integrator one bit
narrower. It then wraps modulo 2^21 while the combs work modulo 2^22, and an all-ones stream reads 0. It was
applied to a copy of the project and the sinc3 bench run there, which gave 114 failures. Signoff's own faults
check was not run here.

=================== ==================== ======= ====== ===========================
Row                 Figure               Limit   Result Run
=================== ==================== ======= ====== ===========================
sinc3_bench         sinc3.failures       max 0   0      build/sinc3/run, tt
sinc3_reset         sinc3_reset.unknowns max 0   0      build/sinc3/run, tt
sinc3_bench, fault  sinc3.failures       above 0 114    a patched copy, tt
=================== ==================== ======= ====== ===========================

Implementation
--------------

``flow/run.py`` takes the RTL through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 (found through
``FLOW_HOME``) up to the finished, routed block, with the settings of ``flow/config.mk``. Yosys reads the
SystemVerilog with its built-in slang front end. The clock is 2.56 MHz (390.625 ns) with 0.2 ns of setup and
0.05 ns of hold uncertainty, and every cell and net delay is derated by 5 % (late 1.05, early 0.95). The
inputs are driven by ``sg13g2_buf_4`` and budgeted at 2 ns from the clock at the registers. The pins are
placed on the north and south edges only, because a pin on the east or west edge can land too close to the
via stack at the end of a rail (see :doc:`failures`).

``flow/report.tcl`` reads the routed database and its extracted parasitics into OpenSTA at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and prints the worst slack of both kinds at both. The
derate is printed as the ratio of a register-to-register arrival with and without the derate, so that a
derate that the flow lost reads 0. Route violations are counted from the detailed router's report.

The figures below are from one run at commit ee00da6, with no corners of its own
(the two timing corners are the libraries above)::

    signoff sim signoff/modulator.toml flow -j 1 --out build/flow/run

================== ========================= ========== ========
Row                Figure                    Limit      Result
================== ========================= ========== ========
flow_setup         worst setup slack, slow   at least 0 381.86 ns
flow_hold          worst hold slack, fast    at least 0 0.104 ns
flow_derate        derate in the timing      at least 5 5 %
flow_drc           detailed route violations at most 0  0
================== ========================= ========== ========

The same run gives 386.7 ns of setup slack at the fast corner and 0.315 ns of hold slack at the slow one.
The block holds 1742 cells (23560 um2) in a core of 42326 um2, and the flow took 232 s of CPU time.
