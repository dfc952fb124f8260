# trap52 oscillates at high supply and cold

## Seen

At 1.32 V and −40 °C the whole circuit rings after a supply ramp or a kick, at typical and at slow process (wcs passives). The ring sits in ai52's node x near 5.2 GHz and does not decay.

| run (drawn leaves extracted) | tt, 1.32 V, −40 °C | ss, 1.32 V, −40 °C |
|---|---|---|
| stab, least K | 3.45 | 0.88 (codes 15/4) |
| kick, ring at the end | 235 mV (codes 9/15) | 393 mV (codes 1/15) |
| ramp, ring at the end | 215 mV | 365 mV |
| trap52, series loss at the notch, codes 8 / 15 | −13 / −129 Ω | −196 / −306 Ω |
| trap24, series loss at the notch, codes 8 / 15 | −2 / −10 Ω | −11 / −19 Ω |

The same benches pass at the four locked corners, because ff_cold is the only one at high supply and cold. On the trap52 testbench at the twelve crossings of 1.08 and 1.32 V with −40 and 85 °C at tt, ss and ff, code 8 reads −13 and −196 Ω at tt and ss at 1.32 V and −40 °C, +229 Ω at ff there, about +950 Ω at 1.08 V and −40 °C, and +213 to +544 Ω at 1.32 V and 85 °C; at 1.08 V and 85 °C no code forms a notch.

## Cause

The gyrator loop of ai52 has about 20° of excess phase at 5.25 GHz: the cascode node s6 lags about 30° (gm6 near 2.7 mS against about 35 fF) and the mirror node y about 18°, against a lossy lead at node x. Alone, the loop gives the port a conductance of −0.5 to −1.2 mS at the notch. The 1 kΩ rppd port shunt adds +1 mS and the drains of xpa and xm7 about +0.19 mS, and the series loss at the notch is about this sum times X0² (X0 near 1450 Ω). The loss is therefore the small difference of two terms of about 1 mS, and the loop's term moves by about 0.6 mS over supply and temperature: it is most negative at 1.32 V and −40 °C at every process. At 1.08 V xm4 falls to the edge of triode, because the cascode-bias copy xpc runs in triode and vc moves with the supply, and that adds several hundred ohms of loss there. The shunt was sized for ff_cold on the premise that the drawn cell has least loss there, but typical and slow transistors leave less at the same supply and temperature.
