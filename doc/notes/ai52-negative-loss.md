# ai52 shows negative resistance at 5.25 GHz

This note concerns the plain gyrator that came before the gain-boosted form now in ip/.

## Seen
With dense devices, the inductor alone read −200 to −1000 ohm real part at 5.25 GHz and large negative values near its self-resonance (scratch testbench, tt, schematic).

## Cause
The delay of the NMOS mirror xmd/xm7 and of the M5 gate acts as excess phase in the gyrator. Excess phase gives a negative parallel conductance of about 1/(L·p) at the port. Near 5 GHz this outweighs the positive loss from R_X.

## Fix
Add a shunt rppd from A to a 346 fF cap_cmim to ground. The shunt is AC-coupled, so it does not move the port's DC level. On the trap testbench at tt, 2.2 kohm (l = 9.0 um) gave 13.4 ohm at f0, 2.4 kohm (9.2 um) gave 9.4 ohm, and 2.5 kohm (9.6 um) gave 1.6 ohm. The 2.5 kohm shunt also drove the node's real part to −1 ohm at codes 11 and 12. The balance is this sensitive, so expect it to move with corner and mismatch (see the note "Trap depth and f0 do not hold over corners").
