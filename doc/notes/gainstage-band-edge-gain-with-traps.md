# gainstage: band-edge gain with the traps at node D (open)

## What was seen

With series L-C stand-ins for the traps at node D (trap52 12 nH with 77 fF,
trap24 14 nH with 300 fF, each with 5 Ω), the scratch deck gave these
schematic figures for the current gain path:

| corner | gain 3.1 GHz | gain 4.0 GHz | gain 4.8 GHz | NF 4 GHz | S11 worst |
|---|---|---|---|---|---|
| tt | 11.4 dB | 18.3 dB | 9.5 dB | 2.3 dB | −9.0 dB |
| ss_hot | 11.1 dB | 17.7 dB | 8.6 dB | 2.7 dB | −8.7 dB |

The gain at 4.8 GHz misses the specification's 11 dB, and the gain at 3.1 GHz
misses the plan's 12 dB line.

## Cause

Between 3.1 and 4.8 GHz the two traps together present a susceptance that
rises from −7.5 mS to +11.4 mS, about as steep as a 1.8 pF capacitor. A load
of one coil and one resistor can cancel it at one frequency only, so node D
peaks near 4.2 GHz (about 200 Ω) and falls to 74 Ω at 3.1 GHz and 85 Ω at
4.8 GHz. A lower load impedance, closer to the 60 to 100 Ω the traps were
sized against, lowers the gain across the whole band, because the traps'
reactance at the band edges is then no longer large against node D.

## What has not been tried

The load coil was swept from 1.4 to 4.5 nH and the load resistor from about
40 to 80 Ω. Steeper traps (larger inductance, smaller capacitance), a second
coil at node D, or a tilted input match have not been simulated.
