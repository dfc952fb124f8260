# Traps detuned by the drawn inductors

## Seen

With the drawn ai24 and ai52 in place of their schematics, the trap block testbenches at tt give these notches (extracted layout, parasitics "c", runs as in "Drawn active inductors", section Trap benches):

| trap | f0 at code 8, schematic | f0 at code 8, drawn | code nearest the target | f0 at code 15, drawn |
|---|---|---|---|---|
| trap24 | 2.495 GHz | 2.245 GHz | 14 (−0.4 %) | 2.457 GHz |
| trap52 | 5.500 GHz | 4.767 GHz | 15 (−2.9 %) | 5.097 GHz |

trap24 keeps one code of margin at the top of the DAC. trap52 cannot reach 5.25 GHz, and its loss at code 8 is 52.5 ohm (Q 16), above X0/30.

## Cause

The drawn loop puts 14 to 18 fF on x and g5 together, against the 3 fF of wire load that the trap caps were centred with. C_F ties x and g5 together at RF, so their sum integrates like x alone and raises the inductance (about 0.3 nH per fF for ai24 at 2 GHz and 0.44 nH per fF for ai52 at 4 GHz). Most of it is the devices' finger metal and the plates of xcf, not routing (see "Drawn active inductors", section Extracted net capacitance). ai52 also gets closer to its self-resonance (6.08 GHz at code 8 in the trap bench, against 7.23 GHz on the schematic), which raises its loss.

## Fix

Not done. The trap caps must be centred again on the drawn leaves once `signoff/tafnotch.toml` simulates them. From f0 ∝ 1/√C alone, C24 would drop by about 15 % and C52 by about 18 %. This estimate has not been run, and for trap52 it does not touch the loss, which needs the ai52 form that "ai52 works too close to its self-resonance", section Fix, asks for.
