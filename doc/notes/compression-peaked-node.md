# Compression with the peaked node D

## What was seen

With the peaked load the compress bench at tt read 1.62 dB of gain drop at -23 dBm,
against 1.20 dB with the previous load. Node D swung 226 mV and the trap ports
swung 204 mV (trap24) and 124 mV (trap52). At ss_hot, ss_cold and ff_cold the drop
was 0.94, 1.26 and 1.35 dB. These runs were `signoff sim` of the compress bench at
the four corners, drawn leaves extracted, with C52 at 3.82 µm before its last
retune to 3.65 µm. The sign-off run with C52 at 3.65 µm reads 1.50 / 0.97 / 1.24 /
1.26 dB (tt / ss_hot / ss_cold / ff_cold).

## Cause

The traps set the compression, as they did before. Three copies of the compress
deck at tt, each with traps taken out of the top cell, gave these figures (scratch
copies, not kept):

| traps in place | gain drop at -23 dBm | node D | trap port |
|---|---|---|---|
| none | 0.13 dB | 271 mV | |
| trap24 alone | 1.04 dB (0.83 dB already at -29 dBm) | 238 mV | 213 mV |
| trap52 alone | 0.60 dB | 254 mV | 158 mV |
| both | 1.62 dB | 226 mV | 204 / 124 mV |

The stage, match and follower stay within 0.13 dB at 271 mV, so node D's swing is
not the limit. trap24 is. Its port carries the whole swing onto the gate of its
transconductor xm4 (279 µA at code 8, tt, `trap24` bench with margins), and the
drop is already 0.83 dB at -29 dBm, where the port swings about 120 mV. The output
pair is not what limits it: trap24 draws only 0.15 mA peak at 4 GHz (1.47 kΩ at
4 GHz at code 8), against 266 µA of DC in xm7 and xpa.

## Fix

None in this form. The compression row stays on the pending list with 1.50 dB.
The traps' second form must hold L within 10 % at the port swing that -23 dBm gives
(about 0.2 V peak on trap24's port here). With ideal traps of X0 265 / 767 Ω the
`tolerance` bench puts 0.32 / 0.53 mA peak through them at 4 GHz at tt (0.33 /
0.56 mA at ff_cold), so the current line asks for at least 0.23 / 0.39 mA of output
DC at the lowest trimmed code.
