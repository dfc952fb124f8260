# Trap depth and f0 do not hold over corners

This note concerns the plain gyrator that came before the gain-boosted form now in ip/.

## Seen
The trap testbench was run once at each corner with the first-cut sizes (schematic, code 8).

| corner | f0 trap24 | f0 trap52 | Re Z at f0, trap24 / trap52 | least vds − vdsat | node real part |
|---|---|---|---|---|---|
| tt | 2.441 GHz | 5.247 GHz | 4.0 / 9.4 ohm | 261 mV | positive |
| ss_hot | 1.909 GHz | 4.323 GHz | 34.9 / 157 ohm | 85 mV (ai52 xpa) | positive |
| ss_cold | 2.325 GHz | 4.786 GHz | 11.5 / 49.8 ohm | 107 mV (ai52 xpa) | positive |
| ff_cold | 3.091 GHz | 6.310 GHz | −16.5 / −79.6 ohm | 262 mV | −260 ohm at D (trap52, code 11) |

At ff_cold both traps have negative resistance at f0, so they will oscillate. At ss_hot the notches are only a few dB deep. The f0 spread of −22 % to +27 % exceeds the DAC range.

## Cause
Depth is the difference between two large terms: the loss from R_X and the negative loss from the mirror delay. The mirror delay follows ft, which is highest at ff_cold, so the negative loss wins there. f0 follows gm/C at fixed bias current, and gm moves with mobility and threshold.

## Fix
Not done in this cut. One option is a loss term that tracks ft, for example from a device rather than the rppd shunt. The other is a higher self-resonance, so that less cancellation is needed. f0 spread needs bias that holds gm rather than current.
