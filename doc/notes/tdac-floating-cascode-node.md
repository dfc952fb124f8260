# Off DAC units leave a floating node

## Seen
The ramp bench at tt (schematic) gave startup_state 104 mV and a ring of 3.1 mV. Both came from the node between a unit's switch and its cascode (xtrap24.xdac.xu3_0.cas at codes 0/0). Its mean 180 to 200 ns after the ramp was 104 mV away from the operating point.

## Cause
The switch pair sat under the cascode. When a unit is off, its on-switch is open and the cascode above it carries no current, so the node between them is held only by leakage. The operating point finds the leakage balance, and the transient takes far longer than the bench to reach it.

## Fix
The switches now sit above the cascode, as in a current-steering cell: an off unit dumps its current to VDD through the other switch, and every node of the unit is driven. The ramp bench at tt now reads a ring of 0.28 mV and an operating-point difference of 1.1 mV.
