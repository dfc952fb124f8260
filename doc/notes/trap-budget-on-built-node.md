# Trap budget on node D as built

The inductors are sized to the budget that ideal traps leave on the peaked node D. The budget was measured on the model before either inductor was redesigned. `signoff sim signoff/tafnotch.toml tolerance --corner tt,ss_hot,ss_cold,ff_cold --samples 0` gave the blocks (drawn leaves extracted), and `python3 -m sweep.trap_budget doc/trap_budget.md build/sweep-tolerance` hung ideal series traps on them. That record lists every point. One trap is scanned while the other is held, with trap52 as the drawn leaf read at tt with the one-row DAC (X0 1457 ohm, Q 4.4, f_self 1.15 f0) and trap24 at its budget below.

## trap24

| X0 | f_self / f0 | Q | 2.44 GHz row | 2.40–2.48 GHz row | in-band gain row | d_max |
|---|---|---|---|---|---|---|
| 265 ohm | 2 | 20 | +2.75 dB | +9.13 dB | +0.15 dB | 0.80 % |
| 265 ohm | 2 | 30 | +5.89 dB | +10.25 dB | +0.18 dB | 0.95 % |
| 200 ohm | 2 | 20 | +4.58 dB | +11.17 dB | −0.68 dB | missed on target |
| 265 ohm | 3 | 20 | +1.46 dB | +8.57 dB | −0.83 dB | missed on target |
| 350 ohm | 2 | 30 | +3.89 dB | +8.02 dB | +0.82 dB | 1.20 % |

Margins are worst over the four corners with both notches on target. The budget for ai24 is therefore X0 near 265 ohm, f_self near 2 f0 and Q from 20 to 30. A self-resonance well above 2 f0 flattens the reactance below the notch and loads 3.1 GHz, so f_self = 3 f0 costs 0.8 dB of the gain row. Today's trap24 (X0 337 ohm, f_self 1.88 f0, Q 19 at tt) sits near the 350 ohm row.

## trap52

No point of X0 600 to 2800 ohm, f_self 1.3 to 3 f0 and Q 10 to 40 meets the 5.25 GHz row, the 5.15–5.35 GHz row and the gain row together with both notches on target. Inside the plan's box the gain row is missed by 1.1 to 3.7 dB at ss_hot, because a trap of 600 to 767 ohm loads 4.8 GHz. The points nearest to closing miss each row by less than 1 dB.

| X0 | f_self / f0 | Q | 5.25 GHz row | 5.15–5.35 GHz row | in-band gain row |
|---|---|---|---|---|---|
| 767 ohm | 2 | 20 | +3.55 dB | +5.20 dB | −2.69 dB |
| 1250 ohm | 1.7 | 20 | +0.38 dB | +1.13 dB | −0.79 dB |
| 1400 ohm | 1.5 | 20 | −0.44 dB | −0.85 dB | −0.22 dB |
| 1400 ohm | 1.3 | 40 | +4.37 dB | −5.27 dB | +0.21 dB |

ai52 is therefore sized for X0 of 1250 to 1400 ohm, f_self of 1.5 to 1.8 f0 and Q near 20, outside the plan's box of 600 to 770 ohm. A high Q alone deepens the 5.25 GHz notch but leaves the band edges at 5.15 and 5.35 GHz unrejected, which is why today's trap52 of Q 4.4 meets the band row and misses the point row.

## The short link

The chain closes only when d_max covers half a DAC step plus three sigma of mismatch, at least 1.2 % for steps of 2.4 %. On this node no trap point reaches it. trap24 reaches 0.95 % at Q 30, and trap52 misses on target. In both tables the gain row binds: with trap24 at 265 ohm and trap52 as weak as 2800 ohm, the least in-band gain stands only 0.1 dB above 11 dB at tt. The peaked load keeps node D within 0.3 V at −23 dBm by holding the 4 GHz gain down, so with traps on it the least in-band gain sits near 11 dB (note "Node D: the peaked load and the notch tolerance it leaves").

A second resonator on node D was tried on the model as a way to flatten the band without more swing. A Q-10 coil of 1, 2 or 4 nH with a capacitor tuning it to 4.6, 5.0, 5.5 or 6.0 GHz was coupled to node D through 50 to 400 fF, with trap24 at 265 ohm and trap52 at 1300 ohm (Q 20, f_self 1.6 f0) or 767 ohm (Q 20, 2 f0). Every one of the 96 points lowered the least in-band gain. The best kept it 0.97 dB under 11 dB (4 nH, 5.0 GHz, 50 fF) against 0.55 dB under without the resonator, because the coil's loss loads node D in the band as much as its resonance shapes it. The scan was a scratch script over the same blocks and is not kept.

The chain needs one of the following, each a change to the plan's budgets rather than to the inductors:

- more flat in-band gain at the same 4 GHz swing, which needs a load with less droop at 3.1 and 4.8 GHz,
- a larger swing budget at node D, paid for by the traps' current line and compression,
- a wider X0_52 box together with a lower f_self budget for trap52.

Until one of them is chosen, the rejection rows after trim remain short at some corner whatever the inductors reach, and the inductors are built to the points above.
