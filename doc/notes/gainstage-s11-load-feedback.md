# gainstage: S11 at 4.8 GHz spoiled by the load

## What was seen

After the load coil was raised to 4 nH to resonate the traps' capacitance, the
stage bench at tt (schematic, no traps at node D) gave S11 = −6.6 dB at
4.8 GHz. The input reactance there rose from +33 Ω (traps present) to +50 Ω
(traps absent).

## Cause

Without the traps, node D is inductive and reaches 290 Ω at 4.8 GHz. Its swing
reaches the gate through the gate-drain capacitances of the cascode pair. Part
of the path runs over the cascode gate, which only had the bias block's 2 pF
(17 Ω at 4.8 GHz) to hold it. The input loop has no reactance to spare, because
one series resonator must hold S11 ≤ −9 dB over the whole band.

## Fix

gm_pair got its own 5 pF cap_cmim from VCAS to VSS, which cut the input
reactance at 4.8 GHz from +50 Ω to +46 Ω. The rest came from the match. The
degeneration coil was raised to 0.8 nH (input resistance from about 39 Ω to
47 Ω at 4 GHz) and the gate coil cut to 2.9 nH to centre the loop. The stage
bench (schematic) now gives S11 ≤ −9.9 dB from 3.1 to 4.8 GHz at tt. With the
stand-in traps at node D the scratch deck gives −9.0 dB at tt and −8.7 dB at
ss_hot, the worst point being 3.1 GHz.
