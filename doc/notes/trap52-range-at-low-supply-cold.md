# trap52's codes lie below the band at 1.08 V and −40 °C

## Seen

At typical process, 1.08 V and −40 °C, the least rejection across 5.15 to 5.35 GHz after the pick was 7.92 dB at codes 15/15 (`signoff sim signoff/tafnotch.toml ac --corner tt --at vdd=1.08 --at temp=-40`, drawn leaves extracted), against 8 dB. The row `rej_wlan52_lv_cold` now judges that crossing.

## Cause

trap52's notch there lay at 3.96, 4.51 and 4.91 GHz at codes 0, 8 and 15 (series loss 350, 448 and 748 Ω), so no code reached the band. Two effects add:

- The trap reference is a constant-gm cell, so its current falls at cold: 51.5 µA at tt, 1.2 V, 27 °C and 37.1 µA at 1.08 V, −40 °C (trap52_margins, schematic).
- At fixed temperature trap52's current and f0 rise with supply. At tt and −40 °C, code 8 sat at 4.51, 4.87 and 5.12 GHz at 1.08, 1.2 and 1.32 V (trap52 bench, drawn). From 1.08 to 1.32 V the reference rises 6 % and the port feed xpa (0.26 µm, 0.38 V across it at 1.08 V) copies 7 % more of the diode current, so xm5's branch carries 14 % more.

So the spread of f0 at a fixed code between ff, 1.32 V, −40 °C (code 0 at 4.97 GHz) and tt, 1.08 V, −40 °C (code 15 at 4.91 GHz) exceeded the codes' span of 1.24:1. At ss, 1.08 V, −40 °C the codes lie lower still (3.55 to 4.36 GHz), and there the pick takes code 0, which holds trap52 away from the 4 GHz gain.

## Not fixed

No form kept: the row `rej_wlan52_lv_cold` stays on the pending list at 7.92 dB. Each attempt that lifted trap52's codes at this crossing moved a listed miss at another corner by more than 0.1 dB. The trap at 1.08 V and −40 °C is the same block that sets the ff_cold pick at 1.32 V and −40 °C and the ss_cold pick at 1.08 V and −40 °C. The codes would have to rise at tt there, stay where they are at ff_cold, and not rise at ss_cold. The DAC's span of 1.24:1 leaves no room for all three.

## Attempts

Each was judged with the ac bench at the picked codes, at tt, 1.08 V, −40 °C and at the four corners, in a scratch copy of the project with the extracted ai52 (altered where the attempt says so).

1. More headroom for xm5 inside ai52. A longer R_F, or a cascode gate held near vdd, lowered f0. A wider xm5 raised f0 but turned the loss negative (−262 Ω at code 8). xmd and xm7 from three to five fingers, with xmn at 0.6 µm, reached 8.44 dB at the crossing, but at ff_cold the 5.15 to 5.35 GHz rejection fell to 7.89 dB. At ss_hot the 5.25 GHz rejection fell from 9.30 to 9.12 dB, and at ss_cold the 2.44 GHz rejection fell from 11.06 to 10.94 dB.
2. A supply-tracking pmos inside ai52 (0.7/2 µm, gate on its cascode-bias diode) with a narrower mirror diode xp0. This reached 8.34 dB at the crossing, and the rows at tt, ss_hot and ff_cold held. But at ss, 1.08 V, −40 °C code 0 rose from 3.55 to 3.73 GHz, and the 2.44 GHz rejection at ss_cold fell from 11.06 to 10.80 dB.
3. A smaller trap capacitor (trap52 bench only). 28 % less capacitance raised f0 by about 4.5 %, while the loss at code 15 rose past 800 Ω.
4. A 0.7/2 µm pmos in trap52 from vdd into the DAC node, gate on the DAC's reference diode, plus an rppd of about 100 kΩ across ai52's diode, with trapref's xo52 at 62 µm. The pmos takes a share of the DAC current that grows with supply. The rppd takes a nearly fixed share that widens the codes' span. This gave 8.28 dB at the crossing, and at the four corners every ac row held. But at ff_cold the pick put trap52's notch at 5.34 GHz instead of 5.40 GHz, and the compression there rose from 1.49 to 1.61 dB.
5. The same pmos alone, with xo52 at 55 µm. At 62 µm the pick at ss_cold took code 15 and the 2.40 to 2.48 GHz rejection there fell to 9.75 dB. At 52 µm the crossing read 7.96 dB, and at 58 µm the 2.44 GHz rejection at ss_cold fell to 10.68 dB. At 55 µm the clean-clone sign-off run gave the following. The crossing met its row at 8.23 dB, and every row that held before and that the run measured still held. The kick runs were stopped at their 90-minute limit, because another run shared the cores. rej_2g44 at ss_cold went from 11.06 to 10.98 dB. But at ff_cold the pick put the notch at 5.32 GHz. There the compression rose from 1.49 to 1.61 dB, and the 5.25 GHz blocker suppression fell from 7.22 to 6.25 dB (func bench at ff_cold, 7.22 dB before and 6.25 dB after). Other forms gave 1.60 to 1.61 dB of compression with the ff_cold notch between 5.27 and 5.34 GHz, and 1.46 to 1.50 dB with it near 5.40 GHz. trap52's port swing at −23 dBm rises from about 190 to 218 mV as the notch comes nearer 4 GHz. The pick takes the lower point because it maximises the 5.25 GHz rejection.

In attempts 4 and 5 the series loss at every notch stayed positive at the twelve crossings, at least 157 Ω.
