# Node D: the peaked load and the notch tolerance it leaves

## What was measured

The `tolerance` bench hangs ideal series traps on node D of the model's blocks at
the corner (match, gain stage, follower) and moves both notches by ±d in all four
sign pairs. d_max is the largest d, in steps of 0.05 %, at which the four rejection
rows and the gain row (11 dB from 3.1 to 4.8 GHz) all hold. The traps keep their
capacitor and loss while the tuning moves the inductor, and the inductor has its own
parallel resonance at f_self = 2·f0.

With the previous load (4 nH Q-10 coil and 45 Ω of rppd), the bench gave these
figures for X0 265 / 767 Ω. The blocks came from the `model` bench runs at the four
corners, with the drawn leaves extracted, before the load was changed.

| Q | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 20 | 1.30 % | 1.05 % | 1.25 % | 1.45 % |
| 30 | 1.85 % | 1.25 % | 1.80 % | 1.95 % |
| 40 | 2.00 % | 1.35 % | 1.95 % | 2.10 % |

The worst corner is ss_hot, where the gain row binds. The plan's study gives 1.10 /
1.60 / 1.70 % for the same load. It added an ideal shunt at node D, chosen for the
largest worst-corner d_max, and the bench adds none.

## The load that was built

The plan's relief asks node D's own load to hold both WLAN bands down before the
traps (6.9 / 3.5 dB at the worst corner), and to keep node D within 0.3 V peak at a
-23 dBm 4 GHz input. Candidates were run on the transistors at the four corners,
with today's traps and the pick. These were scratch decks built from the corner's
header and netlist, and they are not kept in the project. The pick came from the
whole circuit's node impedance and the trap tables, and node D's swing is the
linear one at -23 dBm.

| load at node D | replica width | supply current | swing | least in-band gain | S11 | NF, codes 8/8 | relief 2.4 / 5.2 GHz |
|---|---|---|---|---|---|---|---|
| 4 nH + 45 Ω (before) | 9.5 µm | 9.20 mA | 235 mV | 14.5 dB | -10.3 dB | 3.60 dB | 3.4 / 0.0 dB |
| 6 nH + 20 Ω | 9.5 µm | 9.34 mA | 542 mV | 17.7 dB | not run | 3.25 dB | 7.6 / 6.1 dB |
| 6 nH + 20 Ω | 14 µm | 7.20 mA | 476 mV | 15.9 dB | not run | 4.07 dB | 8.1 / 7.0 dB |
| 6 nH + 20 Ω | 24 µm | 5.27 mA | 366 mV | 12.4 dB | not run | 5.91 dB | 8.9 / 8.4 dB |
| 2.8 nH + 13 Ω, 290 fF | 9.5 µm | 9.46 mA | 274 mV | 13.2 dB | -10.1 dB | not run | 7.9 / 7.1 dB |
| 2.4 nH + 7 Ω, 370 fF (built) | 9.5 µm | 9.49 mA | 270 mV | 12.1 dB | -10.0 dB | not run | 9.3 / 7.2 dB |

Every figure in the table is at tt. The replica width is bias's XM1R, whose ratio to
M1 sets the pair's current. The last two loads were also run at the four corners,
where the swing peaked at ff_cold with 293 and 277 mV.

Cutting the gain pair's current lowers the swing but costs 0.8 to 2.7 dB of NF,
because the pair's own gm sets the noise. It also cuts the follower's sink, which
is mirrored from the same replica. The built load lowers the tank's
impedance level instead. A 370 fF cap_cmim at node D and a 2.4 nH coil resonate
near 4 GHz with a Q near 5, so the pair keeps its current. The noise bench
after the pick reads 3.48 dB at tt against 3.59 dB before.

The `relief` bench (the circuit without its traps, .ac) and the model agree on the
built load within 0.2 dB. The worst corners are 8.6 dB at 2.4 GHz (ss_hot) and
5.5 dB at 5.2 GHz (ff_cold, 5.7 dB in the model). The project rows relief_wlan24
and relief_wlan52 hold them at 8 and 5 dB.

## What the tolerance bench shows for the built node

On the built node D the ideal traps of X0 265 / 767 Ω miss the gain row with both
notches on target at tt, ss_hot and ss_cold, at every Q from 20 to 40. The least in-band gain
on target is 9.7 / 8.3 / 9.4 / 11.1 dB (tt / ss_hot / ss_cold / ff_cold), and at
ff_cold d_max is 0.10 % at Q 20. X0 200 / 600 Ω misses too. With today's traps the
same node keeps 12.1 dB, because their reactance off the notch is higher (trap24
1.47 kΩ and trap52 1.33 kΩ at 4 GHz at tt).

The in-band budget explains it. Node D at 0.3 V for -23 dBm caps the 4 GHz gain
near 19.5 dB, and the band edges need 11 dB, so about 8.5 dB of droop is left across
the band. The peaked load takes 5.7 dB of it at tt (`relief` bench: 19.6 dB at
4 GHz, 13.9 dB least in band), and ideal 265 / 767 Ω traps with f_self = 2·f0 take
another 4 to 5 dB.

A model scan over other loads held within the 0.3 V budget gave the same answer.
It swapped node D's load in the stage's admittance at each corner, a scratch script
that is not kept. The largest worst-corner d_max was 1.45 % at Q 20, for a 4 nH coil
with about 28 Ω and no added capacitance. Its relief is 4.5 / -1.7 dB. Every load
that met the relief aim of 6.9 / 3.5 dB missed the gain row on target with the ideal
traps. `make sweep` writes `doc/tolerance_scan.md`, which adds ideal shunts to the
built node. No shunt there brings the ideal traps inside the gain row either.

## What follows for the traps

Node D as built passes three of the four rejection rows at tt with today's traps,
and rej_wlan24 and rej_wlan52 at every corner. It does not leave the plan's trap box
a tolerance. The chain closes only if one of the following changes:
- the swing budget rises, so that the 4 GHz gain and the band edges rise together,
  which asks more of the traps' linear range and current line;
- X0 rises above the box, so that the traps load the band edges less, while their
  notches grow sharper;
- the node's droop falls back toward the previous load, which gives up the relief.

At the built node's swing, ideal 265 / 767 Ω traps carry 0.32 / 0.53 mA peak at
4 GHz at tt and 0.33 / 0.56 mA at ff_cold (`tolerance` bench, trap24_peak_ma and
trap52_peak_ma). The plan's current line then asks for at least 0.23 / 0.39 mA of
DC in the output devices at the lowest trimmed code.
