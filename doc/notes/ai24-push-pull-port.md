# ai24 with a push-pull port (tried, not kept)

A second form of ai24 was built and drawn: a two-transconductor gyrator whose port is driven by a complementary output pair, with no DC feed device and no rppd shunt at the port. Its drawing was DRC and LVS clean, and `signoff run signoff/ai24.toml -j 2` ended SIGNOFF PASS with the `ai24_l_2g` limits widened to 8 to 30 nH. It is not in ip/, because in the whole circuit at tt it breaks three rows that the gain-boosted form meets: the noise figure at 4 GHz reads 5.10 dB (at most 5 dB), the 5.15 to 5.35 GHz rejection 7.72 dB (at least 8 dB), and the IP draws 13.03 mW at codes 15/15 (at most 13 mW). It meets the compression row, 0.63 dB against 1.52 dB. The loss window, the NF cost, the current line, the f0 spread and σ(f0) were missed as well. The netlist is listed at the end so that the form can be taken up again.
## How it works

The port drives the gate of xm4 (5 µm / 0.26 µm), whose drain integrates on node x (xp4's output, the gate of xm5 and xcx). The PMOS driver xm5 feeds the 1:1 NMOS mirror xmd/xm7. The gate of the PMOS output xpa is coupled from the mirror node y through xcz, since y moves the way xpa's gate must for the two output devices to push and pull together. xpa's DC current comes from its replica xpq, fed by a chain of long copies (xpb, xnb, xnq), and the gyrator's DC loop sets xm7 to the same current. The port's DC level is xm4's vgs at xp4's current.

The mirror pole at y is the main lag of the loop, and it makes the series loss negative. A triode NMOS xmt, AC-coupled to the port through xcs, supplies the loss that cancels it. Its gate sits on the replica diode xnt, which runs at the current density of xmd, so its conductance follows the NMOS mobility and overdrive that set the mirror pole.

| device | size | current at code 8, tt | role |
|---|---|---|---|
| xp0 | 12 µm / 0.5 µm | 67 µA | DAC diode |
| xpt, xpb | 6 µm / 0.5 µm each | 34 µA each | 1:2 copies |
| xp4 | 24 µm / 0.5 µm | 134 µA | load of x |
| xm4 | 5 µm / 0.26 µm | 134 µA | first transconductor |
| xm5 | 48 µm / 0.13 µm | 750 µA | second transconductor |
| xmd, xm7 | 12 µm / 0.13 µm each | 700 µA each | 1:1 mirror, NMOS half of the port |
| xpa | 24 µm / 0.13 µm | 700 µA | PMOS half of the port |
| xnb, xnq, xpq | 3 µm / 1 µm, 12 µm / 1 µm, 4.5 µm / 0.13 µm | 34, 134, 134 µA | output bias chain |
| xnt, xmt | 0.75 µm and 2.6 µm / 0.13 µm | 34 µA, none | replica and triode loss |
| xcx, xcz, xcs | 25, 220, 340 fF | | x, coupling to xpa, coupling to xmt |

C24 was 12.95 µm square (254 fF), which put code 8 at 2.439 GHz at tt on the drawn leaf.

## Figures

All figures come from the trap24 testbench of that time, before its split into a sweep, swing and margins testbench, at code 8 unless a range over the 16 codes is given. The schematic runs are `signoff sim signoff/tafnotch.toml trap24 --corner tt,ss_hot,ss_cold,ff_cold --schematic --samples 0 --at margins=1 --at swing=1`, and the drawn runs are the same command without `--schematic` and without the swing cases, after `make layout`.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| f0 at code 8, schematic / drawn | 2.511 / 2.439 GHz | 2.003 / 1.940 GHz | 1.889 / 1.832 GHz | 2.989 / 2.914 GHz |
| X0, schematic / drawn | 250 / 257 Ω | 285 / 294 Ω | 302 / 312 Ω | 233 / 239 Ω |
| Re Z over 16 codes, schematic | 26.0 to 27.2 Ω | 49.1 to 60.6 Ω | 17.1 to 19.6 Ω | 10.4 to 12.0 Ω |
| Re Z over 16 codes, drawn | 18.7 to 19.7 Ω | 42.0 to 55.4 Ω | 6.5 to 11.6 Ω | 2.4 to 2.6 Ω |
| Q at code 8, schematic / drawn | 9.6 / 13.7 | 5.4 / 6.2 | 16.7 / 34.2 | 21.4 / 99 |
| least f_self / f0 over codes, schematic / drawn | 2.08 / 1.91 | 2.12 / 1.95 | 2.13 / 1.95 | 2.01 / 1.84 |
| port capacitance, schematic / drawn | 57 / 70 fF | 57 / 69 fF | 53 / 66 fF | 57 / 70 fF |
| reactance slope / X0, schematic | 1.30 | 1.26 | 1.29 | 1.34 |
| codes 0 and 15 against 2.44 GHz, schematic | −8.8 / +11.5 % | −26.3 / −12.3 % | −31.8 / −15.7 % | +8.2 / +33.4 % |
| largest / least step, schematic | 1.74 / 1.04 % | 1.60 / 0.83 % | 1.81 / 1.11 % | 1.77 / 1.13 % |
| f0 shift at 75 / 150 mV on the port, schematic | −1.4 / −6.5 % | −1.3 / −5.7 % | −2.8 / −12.9 % | −2.0 / −9.2 % |
| Re Z at 150 mV, schematic | 33.7 Ω | 61.8 Ω | 36.3 Ω | 24.6 Ω |
| output current (xm7 = xpa) | 0.70 mA | 0.60 mA | 0.36 mA | 0.76 mA |
| trap24 supply at codes 0 / 8 / 15 | 1.56 / 1.90 / 2.18 mA | 1.37 / 1.66 / 1.88 mA | 0.82 / 1.01 / 1.17 mA | 1.64 / 1.99 / 2.28 mA |
| least signal-device margin (DC, codes 0, 8, 15) | 219 mV (xm5) | 81 mV (xm5) | 174 mV (xm5) | 247 mV (xm7) |

At ss_cold the least margins at the DC point are xm5 174 mV, xm4 223 mV, xpa 251 mV and xm7 405 mV. The port swings 150 mV at f0 and x and y about 60 mV, so by these swings xm5 keeps about 110 mV and xpa about 100 mV at the swing peaks of the f0 case (estimated from the DC margins, not from a transient). At the 4 GHz swing of −23 dBm (about 0.34 V on the port) xpa runs out of margin at ss_cold.

The inductance at 4 GHz (bench cases l20, l125 and l250) reads 25.7 nH at 20 mV at tt and changes by +15 % at 125 mV and +32 % at 250 mV. At ff_cold it changes by +20 % and +62 %. At ss_hot and ss_cold 4 GHz lies near or above the port's self-resonance (4.3 and 4.0 GHz), so the reactance there does not read as an inductance.

Mismatch, 30 fixed-seed samples at tt and code 8 (`signoff sim signoff/tafnotch.toml trap24 --corner tt --schematic --samples 30`): σ(f0)/f0 is 1.59 %, against 2.45 % with a 0.13 µm output bias chain. The remaining spread comes from the short xpq:xpa ratio and the xmd:xm7 mirror, which set the output current and the gm ratio of the second transconductor.

Whole circuit at tt on the schematic (`signoff sim signoff/tafnotch.toml func ac noise sp compress --corner tt --schematic --samples 0`), before and after this change:

| row | before | after |
|---|---|---|
| ac.rej_2g44_db | 20.81 dB | 14.04 dB |
| ac.rej_wlan24_db | 18.47 dB | 13.24 dB |
| ac.rej_wlan52_db | 8.42 dB | 7.72 dB |
| ac.gain_min_db | 12.03 dB | 11.88 dB |
| noise.nf_4g_db | 3.29 dB | 5.10 dB |
| noise.notch_nf_db | 1.11 dB | 2.92 dB |
| compress.gain_dev_db | 1.52 dB | 0.63 dB |

Compression met its row, since the trap's linear range is wider. The stability benches at tt on the schematic (`kick stab`) give a ring of 0.12 mV p-p after the kick (trap24 at code 0) and a least Rollett K of 26.4. Rejection falls with the lower Q at tt, and the NF cost nearly triples (see "Noise" below).

## Budgets

| budget | result |
|---|---|
| X0 250 to 265 Ω at code 8, tt | met, 257 Ω drawn, 250 Ω on the schematic |
| f_self 1.9 to 2.3 · f0 at every corner and code | met on the schematic (2.01 to 2.14), drawn 1.91 at tt and 1.84 at ff_cold |
| Re Z between X0/80 and X0/20 at every corner and code | missed: drawn tt 18.7 to 19.7 Ω and ss_hot 42 to 55 Ω, ff_cold 2.4 Ω against 3.0 Ω; ss_cold holds it |
| port without a DC feed device | met, the port carries xm7 and xpa, both on signal |
| headroom at ss_cold at the f0 swing peaks | met by estimate, xpa about 100 mV and xm5 about 110 mV |
| current line | missed: 0.70 mA of output DC at code 8, about 0.56 mA at code 1; trap24 draws 2.7 times its output current; the IP draws 10.86 mA at codes 15/15 (13.03 mW, `power` bench, tt, schematic) |
| linear range, f0 within 1 % at 150 mV, L within 10 % at the 4 GHz swing | missed, f0 −6.5 % at tt (−22 % before), −5.7 to −12.9 % over the corners; L +32 % at 250 mV at tt |
| NF cost of the notch ≤ 0.8 dB | missed, 2.02 to 3.79 dB over the corners |
| target between codes 1 and 14 at code 8 | met at tt only; every step ≤ 2.4 % and monotonic at every corner |
| σ(f0)/f0 toward 0.3 % | missed, 1.59 % |

## Attempts

The attempts were run on a scratch testbench: ai24 on the trap reference and tdac as in trap24, the port driven by an AC current, an ideal 256 fF for C24, the supply and corner as in the project's four corners. It reads f0, Re Z, f_self and the port's noise at code 8 in about a second, and it agrees with the trap24 testbench within 1 % of f0 and a few ohms of loss.

1. Today's gain-boosted core with its feed xpa turned into a signal device, the gate coupled from y. Without the rppd shunt the unchanged core already reads −87 Ω at tt (−67 to −123 Ω over the corners). With xpa on y the loss went to −180 Ω at tt (−152 to −284 Ω, no notch at ff_cold) and f_self to 1.46 · f0, because xpa's gate slowed the y pole behind the lags of the cascode, the level shift and the mirror.
2. The same core with a complementary driver, an NMOS xm5n with its gate coupled from g5, into a PMOS diode that drives xpa. The loss read −100 Ω at tt and −79 to −129 Ω over the corners.
3. The plain gyrator kept here, with a capacitive divider at xm4's gate for linear range and an rppd level shift between the port and the gate. It reached Q 21 at tt, but the rppd and its capacitors add a lead of about 1/(ωRC), which does not track the MOS lag (3 Ω at 1.32 V and 31 Ω at 1.08 V at tt), and a wider xm4 made the lead grow with its gate (211 Ω at tt). An NMOS pseudo-resistor in place of the rppd left the operating point with the port at the supply.
4. A 1:2 output mirror to save driver current. With the same triode the loss at tt went from −3 Ω to −70 Ω, and f_self fell to 1.62 · f0, since the output devices' gate-drain charge then reaches the port through a weaker diode.
5. A triode NMOS between the mirror diode's drain and gate, to cancel the mirror pole with a zero. The mirror peaked and f_self fell to between 1.2 and 1.5 · f0 for every size tried.
6. The triode's gate on a replica at half the density of xmd, or on a long diode. ss_cold then sat 18 Ω (half density) and 40 Ω (long diode) below tt, against 13 Ω with the replica at xmd's density.
7. The output bias chain at 0.13 µm (xnt feeding xnq and a 2.25 µm xpq). σ(f0)/f0 read 2.45 %, so the chain is now long up to xpq.
8. Output devices and mirror at 0.2 µm. The loss without the triode stayed within 0.5 Ω from −40 to 85 °C at a fixed bias current, but the triode it needed added port capacitance, and f_self fell to 1.82 to 1.86 · f0.
9. Less noise within this form, judged by the port's short-circuit noise power at 4 GHz on the scratch testbench at tt. A narrower output pair (xm7 and xmd 8 µm, xpa 16 µm) lowered it by 14 %, twice xm4's current with twice its width by 13 %, and all copies at 1 µm raised it by 7 %. The narrower pair was taken through the trap24 testbench and the whole circuit, with xcx at 3.7 µm and the triode at 2.75 µm. On the drawn leaf f_self rose to at least 1.97 · f0 and ff_cold came inside the window (4.2 to 4.8 Ω), but at ss_cold xm5 and xpa kept only 126 and 218 mV at the DC point, some 60 and 70 mV at the swing peaks. At tt the notch cost moved from 2.92 to 2.85 dB, while rej_2g44 fell to 13.84 dB and the least in-band gain to 11.67 dB, so it was not kept. A notch cost of 0.8 dB needs about a quarter of today's noise power.

## Loss over temperature

These figures come from the scratch testbench on an earlier sizing of this form (output pair 16 µm and 32 µm, triode 2.7 µm). At tt with an ideal 67.5 µA into IT, the loss at code 8 is 35.5 Ω at 85 °C, 23.3 Ω at 27 °C and 9.2 Ω at −40 °C. With the bias set so that f0 stays near 2.46 GHz, the form without the triode reads −28, −37 and −48 Ω, and the triode adds 63, 60 and 57 Ω where 36, 45 and 56 Ω would hold the loss flat near 8 Ω. The triode's replica runs at the DAC current, which the trim raises at 85 °C, so its overdrive rises where the mobility falls. In the base form the output pair's own conductance at the port (about 0.6 mA/V at tt) is the term that rises with temperature; with the pair at 0.2 µm the base loss was flat (attempt 8). By a square-law estimate, a replica at a fixed current would give the triode about 0.72 of its cold conductance at 85 °C, near the 0.64 needed, but ai24 has only the DAC current.

## f0 spread

On the drawn leaf f0 at code 8 sits −24.9 % (ss_cold) and +19.4 % (ff_cold) from 2.44 GHz, out of the DAC's reach at ss_hot, ss_cold and ff_cold. On the scratch testbench with an ideal 67.5 µA into IT, f0 moves −7.0 % at 85 °C and +8.6 % at −40 °C at tt, and the trap reference moves it the other way (+3.5 % and −5.8 %). The ss process at 27 °C with its passive corner moves it −21.6 % on the trap reference and −14.9 % on the fixed current, of which C24's corner gives about −5 %.

## Noise

The NF cost of the notch (`noise.notch_nf_db`, schematic, the codes picked at each corner) is 2.92 dB at tt, 2.94 dB at ss_hot, 2.02 dB at ss_cold and 3.79 dB at ff_cold, against 1.11 dB at tt before this change. At 4 GHz the port's noise voltage comes from every device of the loop in similar parts: xp4 16.5 %, xm5 15.9 %, xm4 13.3 %, xmd 12.4 %, xpa 11.9 %, xm7 9.9 %, the DAC and reference 9.1 % and the triode 4.1 % (ngspice noise contributions at the open port, scratch testbench, tt, code 8). The noise current of x reaches the port multiplied by G2/(ωCx), which is 1/(ωL·gm4), so the load xp4 costs nearly as much as xm4 itself. The output pair's noise current grows with its transconductance, which the class-A current raises. Lower noise needs a larger gm4 with less load transconductance at x, and an output pair with less transconductance per mA, which the 1.08 V supply leaves no headroom for in this form.

## Open

The loss window, the NF cost, the current line, the spread and σ(f0) are open. On the drawn leaf ss_cold holds the window and ff_cold sits 0.6 Ω under its lower edge, but tt and ss_hot run Q 13.7 and 6.2, because the triode that keeps the cold corners positive also loads the warm ones. A triode bias at a current that does not follow the trim would improve the tracking. The spread needs a bias law that holds the short devices' gm, which is the trap reference's part.

## Netlist

The form as drawn, with C24 at 12.95 um square (254 fF) in trap24:

```
* tafnotch active inductor, 2.44 GHz trap
.subckt ai24 a it vdd vss

* tuning reference and copies
xp0 it it vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6     $ DAC current diode, wide so that the DAC's cascode keeps its vds
xdc it vdd cap_cmim w=10u l=10u                      $ holds the mirror gate quiet at rf
xp4 x it vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12     $ 2:1 copy, load of x; long for output resistance at x
xpt vt it vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3      $ 1:2 copy into the replica diode
xpb vb it vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3      $ 1:2 copy into the output bias chain

* replica diode, gate of the loss device
xnt vt vt vss vss sg13_lv_nmos w=0.75u l=0.13u       $ the current density of xmd, so vt - vth tracks the mirror

* output bias chain
* Long devices up to xpq. With 0.13 um devices here the port current, and with
* it f0, varied by about 10 % over 30 mismatch samples.
xnb vb vb vss vss sg13_lv_nmos w=3u l=1u            $ long diode
xnq pq vb vss vss sg13_lv_nmos w=12u l=1u ng=4       $ 4:1 copy into the pmos replica
xpq pq pq vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2   $ 1:5.3 replica of xpa, sets the port's class-a current

* first transconductor, integrating on x
xm4 x a vss vss sg13_lv_nmos w=5u l=0.26u ng=5       $ 0.26 um for output resistance at x; its vgs sets the port's dc level
xcx x vss cap_cmim w=4u l=4u                         $ about 25 fF, sets L with the gate of xm5

* second transconductor: pmos driver into a 1:1 mirror
* The mirror is 1:1 because its pole is the main lag of the loop. A 1:2 mirror
* doubled the negative loss and moved the output's gate-drain charge onto the port.
xm5 y x vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24     $ wide, so x sits high enough for xm4 at ss_hot
xmd y y vss vss sg13_lv_nmos w=12u l=0.13u ng=6      $ same as xm7
xm7 a y vss vss sg13_lv_nmos w=12u l=0.13u ng=6      $ nmos half of the port, about 0.7 mA at code 8

* pmos half of the port, gate coupled from y
* y moves the way xpa's gate must, so the two output devices push and pull
* together and the port has no dc feed of its own.
xcz y z cap_cmim w=12u l=12u                         $ 220 fF, ten times xpa's gate
xrz z pq vss rppd w=0.5u l=19u                       $ about 10 kohm, corner near 70 MHz
xpa a z vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12     $ pmos half of the port, same current as xm7

* loss that tracks the mirror's lag
* A triode nmos at the port, its gate on the replica diode, so its conductance
* follows the nmos mobility and overdrive that set the mirror pole.
xcs a sh cap_cmim w=15u l=15u                        $ 340 fF, ac coupling
xmt sh vt vss vss sg13_lv_nmos w=2.6u l=0.13u        $ keeps the loss positive at the cold corners
.ends ai24
```
