# The walk's reading after a section moves

The inl and testmode walks read each code 400 ns after it is set, eight time constants of the output. That settles the output's own RC, but not the bias lines. Every section that moves kicks VBC and VBP through the gate-drain capacitance of its cascodes and sources, and those lines settle through their bias branches with time constants of 2 to 3 us. The kick grows with the number of units that move and with VOUT.

Scratch walks of the inl deck with 20 us holds at codes 15, 16, 17, 31, 32, 127 and 128 (2026-12-21, `signoff sim` on a scratch configuration, without mismatch at typ and with samples 1 and 2 at fast) read, against each code's level at the end of its hold:

| Code | typ, 0.4 / 1 / 2 / 4 / 8 us after the move (LSB) | fast sample 1, same times | fast sample 2, same times |
|---|---|---|---|
| 16, carry into U1 | +0.0071 / +0.0009 / +0.0004 / +0.0001 / 0.0000 | +0.0017 / +0.0012 / +0.0009 / +0.0006 / +0.0006 | +0.0012 / +0.0007 / +0.0003 / +0.0001 / 0.0000 |
| 128, carry into U8 | +0.0087 / +0.0053 / +0.0033 / +0.0011 / +0.0001 | +0.0050 / +0.0036 / +0.0022 / +0.0006 / 0.0000 | +0.0097 / +0.0073 / +0.0043 / +0.0017 / +0.0007 |
| 15, 17 and 31 | within 0.0012 at 0.4 us | within 0.0009 | within 0.0012 |

VBC moved about 40 uV and VBP about 7 uV at 0.4 us after the carries at typ, and both were back within 0.2 uV 12 us later. So the circuit has a tail of a few thousandths of an LSB after a carry, and the walk reads part of it. The settling bench already counts such a tail: it takes its final values from 3 us holds and adds the rest of a decaying tail to them (doc/measurements.md, Settling), and it printed hold_tail_lsb of up to 0.044 LSB after full-scale steps.

The datasheet's INL plot of the walks at fast showed what looked like a +0.05 LSB step at every multiple of 16. It is not the tail. Codes 0 to 128 of the two fast walks above agreed with the superposition of the same samples within 0.0028 and 0.0058 LSB. Over the 20 samples at fast, the static transfer's DNL into the multiples of 16 averaged +0.0036 LSB with a spread of 0.033 LSB between samples, and into the other multiples of 8 +0.0040 LSB with a spread of 0.045 LSB (`signoff sim signoff/brace.toml inl --corner fast,slow_hot --samples 20 -j 5 --out build/runs/static-fast-slow_hot`). The steps are each sample's own mismatch between its binary and unary sections, of either sign, and the superposition reads them as the walk did.

The walk that holds the superposition to 0.01 LSB (the static_walk row) must read settled levels. A first try walked in counting order with every carry held 8 us and every other multiple of 8 held 4 us, and took 20 minutes a sample. A walk that turns one section a step (Gray code) moves fewer latches, but read 400 ns after each step it was up to 0.019 LSB off near full scale, after the steps that moved B3, and the error grew with the code. That walk now holds every code 8 us and lets its time step grow to 1 us while the output settles.
