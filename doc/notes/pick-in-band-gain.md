# The pick traded in-band gain for rejection

## Seen

At the crossing of the fast corner at −40 °C with the worst-case passives (x_ff_cold_wcs in sweep/crossings.toml), the pick chose codes 15/5 and the least gain from 3.1 to 4.8 GHz fell to −2.9 dB (`make sweep`, recorded in doc/crossings.md). Both notches sit far above their targets there. The pick pulled trap52 down into the band's upper edge, because that bought a little rejection at 5.25 GHz.

## Cause

The pick ranked the four rejection rows alone, so nothing told it that the in-band gain has a limit too.

## Attempts

Each was run as `signoff sim sweep/crossings.toml ac --corner x_ff_cold_wcs --samples 0`, drawn leaves extracted.

| pick | codes | least in-band gain | rej_2g44 | rej_5g25 |
|---|---|---|---|---|
| rejection rows only | 15/5 | −2.9 dB | | |
| in-band gain as a fifth row, least margin of all five | 15/2 | 2.0 dB | 10.9 dB | 1.3 dB |
| in-band gain shortfall ranked first, then the rejection rows | 15/11 | 13.8 dB | 11.2 dB | 0.03 dB |

The second form still lost the gain, because the rejection margin at 5.25 GHz (−13.7 dB) was worse than the gain's (−9 dB), and a plain least-margin rule follows the worst row.

## Fix

The pick now ranks a code pair first by how far its least in-band gain falls below 11 dB (zero when it keeps the limit) and only then by its rejection margins, least first. A pair that keeps the gain always wins over one that loses it. At the four corners the rejection rows read exactly as before (`signoff sim signoff/tafnotch.toml ac --corner tt,ss_hot,ss_cold,ff_cold --samples 0`: codes 8/9, 15/15, 15/0 and 4/4, least in-band gain 14.4 to 16.3 dB), because no pair the rejection rows favour loses the gain there. Tests in tests/test_pick.py cover a trap whose best-rejection codes also notch the band edge, with and without the guard.

After ai52's port shunt was shortened (note "The kick bench passed on Gear's damping"), `make sweep` keeps at least 13.7 dB of in-band gain at every crossing, with codes 15/15 at x_ff_cold_wcs (doc/crossings.md).
