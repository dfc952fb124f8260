# Gain-boosted inductor has negative loss

## Seen
Once xm4 was saturated, the cascoded ai24 read −53 ohm at f0 on the scratch trap testbench (tt, schematic), so the trap had negative resistance at its notch. The phase of the xm5-plus-mirror stage was 14° short of 180° at 2.2 GHz.

## Cause
The cascode removes almost all of the loss at X. What remains is the excess phase of the mirror pole at y, and it gives a negative series loss of about −ωL·ωτ, which grows as f squared.

## Fix
A shunt rppd at X (through a cap_cmim) gives a loss that does not depend on frequency. It was set to cancel at 2 GHz and left −45 ohm at 2.38 GHz, so it was dropped. A shunt rppd at the port gives a series loss of (ωL)²/R_p, which grows as f squared like the negative term, so one value holds over the code range. ai24 uses 1.1 kohm and ai52 1.2 kohm. On the trap testbench at tt the traps read 5.5 and 12.8 ohm at f0 (Q 49 and 60). ai24's loss at f0 stays within −12 to +19 ohm over the four corners (−11.7 at ss_cold, −4.3 at ff_cold, +19.2 at ss_hot), so it is negative at the cold corners. ai52's moves far more (see the note "ai52 has no headroom at ss_cold").

The trial runs also showed that a long rppd (200 um) hung on X adds enough substrate capacitance to move L from 16 to 20 nH. Keep resistors on X and A short.
