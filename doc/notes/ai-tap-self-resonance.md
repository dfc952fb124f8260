# Active inductor resonates at 3.6 GHz

This note concerns the plain gyrator that came before the gain-boosted form now in ip/.

## Seen
In the first active inductor, M4's gate was fed through a capacitive tap (24 fF over 24 fF plus Cgs4) for linear range. With 1 mA in the cell, L was 30 to 50 nH and the inductor self-resonated at 3.6 GHz. The scratch testbench for the inductor alone (tt, schematic) measured 57 fF on the integrating node X and 29 fF at the port.

## Cause
The 0.26 um PMOS mirrors, the wide M5 gate and the tap reduced gm4 by 3.5 and loaded both nodes. The product L·C_port is fixed by device density, not by current, so scaling the currents does not help.

## Fix
Drive M4's gate directly and run every device at a high current density (about 20 uA/um). Use no explicit integrating cap. C_X fell to 35 fF and L at 1 GHz fell to 12 nH. The self-resonance rose to 7 to 8 GHz. The linear-range problem (design review R2) is open again.
