# Traps retuned on the drawn leaves

## Seen

Once ai24, ai52 and tdac were drawn and their extracted netlists replaced the schematics, code 8 no longer centred the notches and the loss moved at every corner (notes "Drawn DAC loads IT with 215 fF" and "Traps detuned by the drawn inductors"). The trap caps were first cut to re-centre code 8 at tt, and the whole circuit was then kicked at ff_cold (`signoff sim signoff/tafnotch.toml kick --corner ff_cold`, all four leaves drawn). With C24 at 11.3 um, C52 at 3.9 um and the port shunts as they were, trap52 read Q −9 at code 8 at ff_cold and the kick rang 37 mV peak to peak at codes 0/13, against 0.70 mV before the leaves were drawn.

## Cause

The loss of both inductors is the difference of two large terms (note "ai52 works too close to its self-resonance"). The drawn capacitance on x, g5 and IT moves that difference by tens of ohms, and the difference between tt and ff_cold is about 65 ohm for trap52 whatever the shunt. With the shunt that suits tt, ff_cold is negative.

## Attempts

All with the drawn leaves, trap benches at tt and ff_cold, schematic corners as named; Q at code 8 unless a range over the 16 codes is given. The kick runs swept one DAC with the other at code 0 (32 states).

| C52 | ai52 shunt | trap52 Q, tt | trap52 Q, ff_cold | kick at ff_cold |
|---|---|---|---|---|
| 4.6 um | 1.2 kohm (4.5 um) | 36 | −17, negative at codes 1 to 15 | 0.15 mV and rising with the code (9 of 16 states run) |
| 4.6 um | 1.0 kohm (3.8 um) | 6.0 | 5.5 to 18, positive at every code | 0.001 mV |
| 3.9 um | 1.0 kohm (3.8 um) | 5.2 | 4.5 to 25, positive at every code | 0.001 mV |
| 3.9 um | 1.1 kohm (4.15 um) | 10.9 | −80, sign changes over the codes | 1.17 mV at codes 0/15 |
| 3.9 um | 1.05 kohm (4.0 um) | 7.5 | 31, sign changes over the codes | 0.15 mV at codes 0/15 |

trap24 with C24 at 11.3 um reads Q 38 at tt with a 0.95 kohm shunt (3.6 um) but is negative at ss_cold and ff_cold; at 0.9 kohm (3.25 um) it reads 17 at tt and 17 to 74 at ff_cold, and ss_cold still changes sign over the codes.

## Fix

Stability comes first, so each shunt is sized for ff_cold: C52 3.9 um with a 3.9 um shunt in ai52, C24 11.3 um with a 3.3 um shunt in ai24. At tt this leaves trap52 near Q 6 and trap24 near Q 20, so the notches are shallower than the rejection rows need. The loss window of the plan (X0/80 to X0/Q_min at every corner) cannot be held by this form, for the reasons in the self-resonance note, and the rejection rows stay on the pending list.
