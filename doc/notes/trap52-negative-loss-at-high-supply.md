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

## Fix

ai52 now gets its damping from a port loss that follows the loop's own conductance over supply and temperature, and its loop runs at a point that no longer moves with the supply.

| change | reason |
|---|---|
| port shunt: the 1 kΩ rppd behind xcs replaced by xcs in series with a triode nmos xmn (0.5/0.13 µm, gate on vdd) | its conductance (677 µS at tt, 824 to 880 µS at 1.32 V and −40 °C at ss, tt and ff) rises at high supply and at cold like the loop's negative term, and hardly moves with the process, where the rppd moved ±10 % with the resistor corner |
| xrg, about 1 kΩ, between y and xmd's gate | a zero on the mirror's pole at y: a lead that offsets part of the loop's lag and raises f0 at a given current |
| xms fed from its own saturated copy xpm and diode xmm | the level shift across R_F no longer follows xpc's triode current, so x sits at the same height above xm5's gate at every supply |
| xm6 from 10 to 24 µm, xpc 1.5 µm and xrc 50 µm | keeps xm4 out of triode at 1.08 V, where its triode loss had taken the notch away at the low codes |
| xp0 from 3 to 2.7 µm | 11 % more loop current puts 5.25 GHz back near code 8 at tt and code 4 at ff_cold; trap52 draws 1.46 mA at code 8 at tt |

On the trap52 testbench with the drawn leaves, every code that forms a notch at the twelve crossings and at tt now has a positive series loss at it, at least 167 Ω (ff, 1.32 V, −40 °C, code 15). At 1.08 V and 85 °C, as before, no code forms a notch, and at 1.32 V and 85 °C codes 12 to 15 (tt) and 7 to 15 (ff) form none because the loss is too high. At tt the loss at code 8 is 516 Ω at 5.27 GHz (375 Ω at 5.32 GHz before), and 5.25 GHz now lies inside codes 1 to 14 at tt and ff_cold. The short xmn and xrg add mismatch: σ(f0)/f0 at code 8 rose from 0.80 to 1.02 % (30 samples at tt), and at 3 of 30 samples code 15 forms no notch, where the loss at tt is 0.8 to 1.5 kΩ. At 1.32 V and −40 °C the whole circuit gives K 23.6 (tt) and 18.7 (ss), a ramp ring of 0.0001 and 0.0002 mV, and a kick ring of 0.034 mV at tt. At ss the kick ring is 1.07 mV at codes 10/15: it is trap24's own mode at its notch near 2.05 GHz, whose loss there is −10 to −15 Ω against about 30 Ω from node D, so it decays, but too slowly for the 21.5 ns window.

## Attempts

Every figure is from the drawn and extracted cell unless it says schematic.

1. The rppd shunt shortened to about 0.67 and 0.48 kΩ: no code forms a notch at any corner, because a notch needs the port conductance under about 1/(2·X0), 345 µS.
2. Less lag in the loop (schematic, about 45 forms): narrower or longer xm6 and xm4, denser and narrower mirror devices, a gate resistor on xmd as an ideal resistor or a PMOS triode, loss at x, an ac-coupled diode at x, longer xp4. The cascode node s6 lags 26 to 30° and y 20 to 22° at every corner; what varies is the lead at x (19 to 31°), and none of the forms narrowed the spread of the port conductance (580 µS today) below about 520 µS. With the gate resistor and C52 at 5.2 µm (X0 near 715 Ω) the loss turns positive at ten of thirteen corners, but the larger C52 costs the in-band gain at 4 GHz, and the 2.44 GHz rejection at tt fell to 19.95 dB and the 2.40 to 2.48 GHz rejection at ss_cold to 9.44 dB.
3. The bias made independent of supply with the triode port shunt alone (xm6 24 µm, xmn 0.6 µm): the loss is positive at 1.32 V and −40 °C at every process, but f0 fell by 12 % at every corner and the pick then missed the 5.15 to 5.35 GHz row at tt (7.59 dB) and at ff_cold (5.71 dB).
4. Attempt 3 with the gate resistor and 11 % more loop current, kept. With xmn at 0.45 µm the loss fell to 10 to 18 Ω at 1.32 V and −40 °C and the narrower notch gave 4.88 dB across 5.15 to 5.35 GHz at ff_cold; with xm6 at 16 µm the loss at ff, 1.32 V, −40 °C turned negative at codes 8 to 15.

For trap24, three forms of ai24's port loss were tried. A triode nmos with its gate on vdd beside a shortened rppd, behind the same or a second capacitor, lifted the loss at ss, 1.32 V, −40 °C by 9 to 18 Ω but as much at ff_cold, whose 2.44 GHz rejection fell to 19.1 dB, and it moved f0 by −2 to −3 %. A 49 Ω rppd in series with the port before a smaller shunt with a triode nmos made the loss positive at every crossing and raised every rejection row, but lifted the gain at 4 GHz by 0.8 dB, and the compression at ss_hot rose from 0.94 to 1.20 dB. The same parts with the resistor before the capacitor moved f0 at ss_hot by −1.4 % at code 15. None was kept, so stability_kick_hv_cold stays open at ss.
