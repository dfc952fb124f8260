# trap52 f0 moves 3 % under mismatch

## Seen

The trap52 block testbench was run with 30 fixed-seed mismatch samples at tt, schematic, code 8, without the linear-range transients:

    signoff sim signoff/tafnotch.toml trap52 --corner tt --at lin=0 --samples 30 -j 1

| figure | mean | σ | range |
|---|---|---|---|
| f0 at code 8 | 5.253 GHz | 3.19 % | 4.899 to 5.619 GHz |
| IR52 | 52.1 uA | 7.9 % | 44.5 to 59.7 uA |
| trap supply current | 1.31 mA | 7.5 % | 1.11 to 1.49 mA |
| Q at code 8 | median 25 | | −2593 to 254 |

One sample had no notch at code 8. The budget is σ(f0)/f0 ≤ 0.3 %.

## Cause

A fit of ln f0 against ln IR52 over the samples has a slope of 0.37 and leaves 1.1 % of σ. So about 2.9 % of the 3.2 % comes from IR52, whose copy chain in the bias block is not yet built for matching. The remaining 1.1 % is trap52's own: the DAC, the 0.26 um PMOS copies in ai52 and the 0.13 um NMOS signal mirror xmd/xm7, whose ratio sets f0 directly. The loss spreads much further than f0, because it is the difference of two terms of about 480 ohm each (see the note "ai52 works too close to its self-resonance"), and 10 % of the samples have negative loss.

## Fix

Not done. The reference is being redesigned with the bias block. Within trap52, f0 must rest on long, wide DC copies rather than the short signal mirror, which needs the new inductor form described in the self-resonance note.
