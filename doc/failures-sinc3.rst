Third word after reset one count short
--------------------------------------
The first decimator sampled the third integrator's register for its combs, which put three clocks between a
bit and the word that first covers it. The third word after reset then reached one bit back before the reset,
and an all-ones stream read 2^21 - 1 there, not full scale. The combs now take the third integrator's sum as
it is written, so a word covers the bits up to two clocks before its valid and the third word is a full
window. Shown by a scratch Icarus run of the committed RTL on an all-ones stream after reset (words 333375,
1731010, 2097151, then 2097152). The sinc3 bench (``signoff sim signoff/modulator.toml sinc3``) reads 0
failures with the fix.
