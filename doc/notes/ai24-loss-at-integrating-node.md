# ai24 has Q of 3 at 2.44 GHz

This note concerns the plain gyrator that came before the gain-boosted form now in ip/.

## Seen
With 0.13 um devices throughout, the inductor alone read 50 to 90 ohm of series resistance at 2.44 GHz against 200 ohm of reactance (scratch testbench, tt, schematic).

## Cause
The gyrator turns a finite resistance R_X at the integrating node into a series resistance 1/(gm4 · gm_eff · R_X). With about 3e-6 S² of gm product, R_X must be near 100 kohm for 3 ohm. Short-channel loads give a few kohm.

## Fix
Use 0.5 um for the PMOS mirror (reference, X load and port source) and 0.26 um for M4. On the trap testbench at tt the trap reads 4.0 ohm at 2.44 GHz (Q 56). The NMOS cascode that would raise R_X further does not fit under X at 1.08 V.
