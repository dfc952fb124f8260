# Drawn DAC loads IT with 215 fF

## Seen

The drawn tdac puts 215 fF on iout in its extracted netlist, where the schematic had estimated 3 fF (see the note "Drawn tuning DAC"). The trap52 bench was run at tt with the codes from 0 to 15, once with the extracted tdac and once on the schematic, through a scratch copy of signoff/tafnotch.toml that gives tdac its layout (`signoff sim ... trap52 --corner tt --samples 0`, with and without `--schematic`). Every other block was its schematic in both runs.

| figure | schematic | extracted tdac |
|---|---|---|
| least real part of the trap impedance, 0.5 to 15 GHz, over the codes | 9.4 to 15.9 ohm | −49.8 to +4.6 ohm |
| the same at code 8 | 14.1 ohm | −43.6 ohm |
| loss at f0, code 8 | 13.7 ohm | −32.3 ohm |
| Q at f0, code 8 | 55.9 | −23.6 |
| f0, code 8 | 5.229 GHz | 5.232 GHz |

With the drawn tdac the trap52 loss turns negative at every code but 15, so trap52 would oscillate. The trap24 bench could not run on the extracted netlist, because it reads device margins by name.

## Cause

iout is the active inductor's mirror gate IT, and its loss is set by the admittance there (see the note "DAC output loading sets the trap loss"). The drawing style gives every net a metal 4 track across the cell and every terminal a metal 3 riser through a channel about 55 um tall. Three parts of the drawing make most of the load:

| source | coupling to iout |
|---|---|
| each unit's xon drain riser beside its source riser (the unit node cs), 15 units | 92 fF |
| the iout track (561 um) beside the irefd track over 458 um | 58 fF |
| the substrate | 27 fF |
| the bit gate nets b3p and b3n, whose risers and tracks cross iout | 18 fF |

Every one of these nets is quiet at RF, so the whole 215 fF acts as a load to ground.

## Fix

The devices on iout were moved together at the end of the row, next to the output network. iout became the channel's lowest track with an empty track beside it, and each output switch's drain riser was moved four pitches away from its source riser. The drawn iout now carries 57 fF (`signoff extract signoff/tdac.toml tdac`). The 54 fF that remain above the schematic's estimate still lower both traps' loss, so the trap caps and the inductors' port shunts were retuned with every drawn leaf in place (note "Traps retuned on the drawn leaves"). The array drawing later brought iout down to 12 fF (note "Drawn tuning DAC").
