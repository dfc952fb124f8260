# trap52's codes lie below the band at 1.08 V and −40 °C

## Seen

At typical process, 1.08 V and −40 °C, the least rejection across 5.15 to 5.35 GHz after the pick was 7.92 dB at codes 15/15 (`signoff sim signoff/tafnotch.toml ac --corner tt --at vdd=1.08 --at temp=-40`, drawn leaves extracted), against 8 dB. The row `rej_wlan52_lv_cold` now judges that crossing.

## Cause

trap52's notch there lay at 3.96, 4.51 and 4.91 GHz at codes 0, 8 and 15 (series loss 350, 448 and 748 Ω), so no code reached the band. Two effects add:

- The trap reference is a constant-gm cell, so its current falls at cold: 51.5 µA at tt, 1.2 V, 27 °C and 37.1 µA at 1.08 V, −40 °C (trap52_margins, schematic).
- At fixed temperature trap52's current and f0 rise with supply. At tt and −40 °C, code 8 sat at 4.51, 4.87 and 5.12 GHz at 1.08, 1.2 and 1.32 V (trap52 bench, drawn). From 1.08 to 1.32 V the reference rises 6 % and the port feed xpa (0.26 µm, 0.38 V across it at 1.08 V) copies 7 % more of the diode current, so xm5's branch carries 14 % more.

So the spread of f0 at a fixed code between ff, 1.32 V, −40 °C (code 0 at 4.97 GHz) and tt, 1.08 V, −40 °C (code 15 at 4.91 GHz) exceeded the codes' span of 1.24:1. At ss, 1.08 V, −40 °C the codes lie lower still (3.55 to 4.36 GHz), and there the pick takes code 0, which holds trap52 away from the 4 GHz gain.

## Fix

Kept in `trap52` and `trapref`, both at schematic level; `ai52` is unchanged, so no cell is redrawn.

| change | reason |
|---|---|
| xpi, a 0.7/2 µm pmos from vdd into the DAC node, gate on the DAC's reference diode | takes a share of the DAC current past ai52's mirror diode that grows with supply (3.8, 5.6 and 8.8 µA at tt, code 8, for 1.08 V −40 °C, 1.2 V 27 °C and 1.32 V −40 °C), so the diode's current moves less between 1.08 and 1.32 V |
| xo52 from 48 to 55 µm | 59 µA into trap52's DAC at tt lifts every code at 1.08 V, −40 °C; 5.25 GHz then lies near code 6 at tt |

With the trap52 testbench's netlists and the drawn leaves, run from a scratch script at codes 0 to 14 in steps of 2 and at code 15, the codes at tt, 1.08 V, −40 °C now reach 4.04 to 5.09 GHz, and the series loss at every notch at the twelve crossings of 1.08 and 1.32 V with −40 and 85 °C at tt, ss (wcs passives) and ff (bcs passives) stays positive, at least 167 Ω (ff, 1.32 V, −40 °C, code 15). At 1.32 V and 85 °C code 8 still forms a notch at tt and code 10 does not; at ff code 4 does and code 6 does not. The ac bench at the picked codes gives 8.23 dB across 5.15 to 5.35 GHz at tt, 1.08 V, −40 °C (codes 15/15).

The sign-off run gives the figures at the four corners. The runs made before it, in a scratch copy with the same netlists, moved the listed misses as follows. The 2.44 GHz rejection at ss_cold went from 11.06 to 10.98 dB, because code 0 there rose from 3.55 to 3.65 GHz, towards 4 GHz. The compression went to 1.47 dB at tt, 1.49 at ss_cold and 1.61 at ff_cold (1.47, 1.55 and 1.49 before), and to 0.95 dB at ss_hot, where the row holds. So the row's worst figure went from 1.55 to 1.61 dB. At ff_cold the pick now puts trap52's notch at 5.32 GHz instead of 5.40 GHz. In every form tried, a notch there between 5.31 and 5.34 GHz gave 1.60 to 1.61 dB, and one near 5.40 GHz gave 1.46 to 1.50 dB: trap52's port swing at −23 dBm rises from about 190 to 218 mV as the notch comes nearer 4 GHz. At ff, 1.32 V, 85 °C, a crossing already listed as a miss, the least rejection across 5.15 to 5.35 GHz went from 6.11 to 6.00 dB, and at 5.25 GHz from 6.96 to 6.83 dB (this was measured with an added fixed share, attempt 4).

## Attempts

Each was judged with the ac bench at the picked codes, at tt, 1.08 V, −40 °C and at the four corners, in a scratch copy of the project with the extracted ai52 (altered where the attempt says so).

1. More headroom for xm5 inside ai52. A longer R_F, or a cascode gate held near vdd, lowered f0. A wider xm5 raised f0 but turned the loss negative (−262 Ω at code 8). xmd and xm7 from three to five fingers, with xmn at 0.6 µm, reached 8.44 dB at the crossing, but at ff_cold the 5.15 to 5.35 GHz rejection fell to 7.89 dB. At ss_hot the 5.25 GHz rejection fell from 9.30 to 9.12 dB, and at ss_cold the 2.44 GHz rejection fell from 11.06 to 10.94 dB.
2. A supply-tracking pmos inside ai52 (0.7/2 µm, gate on its cascode-bias diode) with a narrower mirror diode xp0. This reached 8.34 dB at the crossing, and the rows at tt, ss_hot and ff_cold held. But at ss, 1.08 V, −40 °C code 0 rose from 3.55 to 3.73 GHz, and the 2.44 GHz rejection at ss_cold fell from 11.06 to 10.80 dB.
3. A smaller trap capacitor (trap52 bench only). 28 % less capacitance raised f0 by about 4.5 %, while the loss at code 15 rose past 800 Ω.
4. The pmos of the table, plus an rppd of about 100 kΩ across ai52's diode, a nearly fixed share that widens the codes' span, with xo52 at 62 µm. This gave 8.28 dB at the crossing and held every row, with the same compression at ff_cold as the form kept. The pmos alone at 62 µm made the pick at ss_cold take code 15, and the 2.40 to 2.48 GHz rejection there fell to 9.75 dB. At 55 µm the pmos alone does what the pair did, without a 200 µm resistor. With 52 µm the crossing read 7.96 dB; with 58 µm the 2.44 GHz rejection at ss_cold fell to 10.68 dB.
