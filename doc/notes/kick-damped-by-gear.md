# The kick bench passed on Gear's damping

## Seen

The kick bench's step check was run once at ff_cold with the drawn leaves (`signoff sim signoff/tafnotch.toml kick --corner ff_cold --samples 0` on copies of the deck). The worst state was codes 0/15 every time, and the ring sat inside ai52.

| deck | ring_pp_mv |
|---|---|
| as committed, 5 ps step, 10 ps largest | 0.035 |
| step halved, 2.5 ps, 5 ps largest | 1.81 |
| settling doubled, 23 ns | 0.00001 |

Halving the step moved the figure fiftyfold. The ring at 0/15 was then run alone with the integration method set explicitly, over 1 to 15 ns.

| method and step | ring_pp_mv, last 2 ns |
|---|---|
| trapezoidal, 5 ps | 3.90 |
| trapezoidal, 2.5 ps | 3.51 |
| trapezoidal, 1.25 ps | 3.45 |
| Gear, 2.5 ps | 1.81 |

## Cause

The deck set `option method=trap` once, before its loop, and every `reset` in the loop restored the header's `method=gear`. The Gear run at 2.5 ps reads exactly what the halved deck read, which shows that the whole bench ran on Gear. Gear damps a 6 GHz ring by a few tenths of a percent a step, so a ring of Q 60 (trap52 at code 15 at ff_cold, Re Z 12 ohm at f0) lost two orders of magnitude in 11.5 ns. With trapezoidal integration the ring decays with a time constant of about 3.2 ns, and 3.45 mV is left at the end, so stability_kick (at most 1 mV) was missed at ff_cold.

## Fix

The deck sets the method after every reset, with a 3 ps step and a 6 ps largest step (0.288 mV at 0/15 against 0.265 mV at 1.5 ps). ai52's port shunt was shortened from 3.9 um to 3.75 um (about 1.05 to 1.0 kohm), so trap52's Q at code 15 falls from 100 to 18 at ff_cold. The ring at 0/15 is then 0.30 mV at a 4 ps step (three states, 0/15, 13/0 and 13/15, run alone at each corner; a 3.8 um shunt gave 0.72 mV and 3.6 um left trap52 with Q 3.8 at tt). All 64 states at ff_cold at a 4 ps step (`signoff sim signoff/tafnotch.toml kick --corner ff_cold --samples 0`) gave 0.301 mV at worst, again at 0/15. The price is trap52's Q at code 8 at tt, 6.2 before and 4.8 after, about 0.7 dB less depth at 5.25 GHz, where the rejection rows were missed already.
