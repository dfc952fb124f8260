# AC-coupled source-follower inductor has a Q near 1

## Seen
A trial active inductor in the reference's form, with the follower's gate AC-coupled from the cascode output and biased from VDD through rppd, and xm4's gate AC-coupled from the port with its DC taken from X, biased correctly at tt. On the scratch trap testbench (tt, schematic) it gave 7 to 12 nH with a Q of 1.0 to 1.6 at f0.

## Cause
A source follower whose source is the port puts its own gm7 in parallel with the inductor. With L = C/(gm4 gm7), the parallel Q is gm4/(ωC), the voltage gain of the first stage at f0, which is near 1 here. The reference reaches a high Q only through the feedback resistor's lag, which cancels that loss.

## Fix
The form was dropped for the complementary gyrator, whose NMOS mirror returns the current from a high impedance and adds no such loss (see the note "Trap design").
