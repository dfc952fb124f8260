# ai52: the port conductance keeps the loss a balance of two large terms

## Seen

The model's scan on the built, peaked node D asks more of trap52 than the plan's reactance box does. With ideal series traps, X0_52 between 600 and 770 Ω takes the least in-band gain 0.6 to 3.7 dB under 11 dB at ss_hot, because the flatter reactance loads 4.8 GHz. The points that come nearest to meeting rej_5g25, rej_wlan52 and the gain row together lie at X0 1250 to 1400 Ω, f_self 1.5 to 1.7·f0 and Q about 20. The target for ai52 was therefore set outside the plan's box on purpose:

| item | target |
|---|---|
| X0 = 1/(ω0·C52), code 8, tt | 1250 to 1400 Ω (C52 about 22 to 24 fF) |
| f_self, every corner and code | 1.5 to 1.8·f0, so at most about 10 to 17 fF on the port, 5 fF of wire included |
| Re Z at f0 | X0/40 to X0/15 (35 to 90 Ω) at every corner, code and supply end, with no port shunt sized for one corner |
| port | no DC feed device, every signal device 100 mV above vdsat at ss_cold at the swing peaks |
| current | output DC ≥ 0.28 mA at the lowest trimmed code, the inductor ≤ twice its output current |

The committed ai52 meets none of the first four. On the trap52 testbench with the drawn leaves (`signoff sim signoff/tafnotch.toml trap52 --corner C --samples 0`, extracted ai52 and tdac):

| corner | f0 at code 8 | X0 at code 8 | Re Z over the 16 codes | f_self/f0 at code 8 | port capacitance at code 8 |
|---|---|---|---|---|---|
| tt | 5.312 GHz | 1457 Ω | 332 to 478 Ω | 1.15 | 64 fF |
| ss_hot | no notch at any code | | | | |
| ss_cold | 4.138 GHz | 1705 Ω | 876 to 1781 Ω | 1.14 | 78 fF |
| ff_cold | 5.711 GHz | 1501 Ω | 70 to 470 Ω | 1.14 | 63 fF |

The same runs with `--schematic` give 6.149 GHz, 1258 Ω and 69 to 145 Ω at tt, no notch at ss_hot, 354 to 605 Ω at ss_cold and −93 to +112 Ω at ff_cold, with f_self/f0 1.15 to 1.18 at code 8.

## Cause

### The output devices load the port

A gyrator's port carries the drain conductance of its output devices, and at f0 that conductance appears as a series loss of X0²·G. The committed cell at tt and code 8 has 130 µS in xm7 and 93 µS in xpa (PSP's gds at the operating point, 374 µA each), which is 352 Ω in series at X0 = 1256 Ω, a Q near 3.6 before any other term. The attempts below with shorter, denser output devices read 158 µS and 128 µS. The term also moves with the corner, mostly through xpa's margin:

| corner (scratch, code-8 current) | gds of xm7 | gds of xpa | X0²·G at 1256 Ω |
|---|---|---|---|
| tt | 130 µS | 93 µS | 352 Ω |
| ss_hot | 112 µS | 289 µS | 633 Ω |
| ss_cold | 99 µS | 315 µS | 653 Ω |
| ff_cold | 136 µS | 63 µS | 314 Ω |

The self-resonance then raises every series term by about 1/(1 − (f0/f_self)²)², which is 3.2 at f_self = 1.5·f0.

To hold Re Z ≤ X0/15 at X0 = 1300 Ω and f_self = 1.5·f0, the port may carry only about 87/(3.2·1300²) ≈ 16 µS in all. That is ten to twenty times less than an output pair that carries 0.28 mA or more. The loop's own lag is the only negative term of that size, so the loss stays the difference of two terms of several hundred ohms, which is the condition the new form was meant to leave. A push-pull port does not help here, because both devices carry the full class-A current and both conduct. Longer output devices lower gds roughly in proportion to their length, but at the same current they need proportionally more width, and their drains then put far more than the 10 to 17 fF that f_self allows on the port.

### The input device sets most of the port capacitance

In a scratch deck of ai52 alone (described under Attempts) with an ideal source in place of xpa, f_self at tt rose from 7.33 to 8.33 GHz. Halving xm4 from 10 to 5 µm at the same current then moved the inductance at 2 GHz from 10.1 to 16.2 nH and the port capacitance from about 38 to 25 fF, so xm4's gate accounts for about 2.6 fF per µm. Scaling every width of the loop down together does not raise f_self: by 0.6 it fell from 7.3 to 6.6 GHz, because L·C_port follows the device density rather than the current and the wire load stays. A small, dense xm4 needs a level shift between the port and its gate: on its own gate the port sits at xm4's Vgs, 0.80 V at ss_cold, which leaves xpa in triode.

### A PMOS half has no fast signal to take

The PMOS half of a push-pull port needs a gate signal in phase with the mirror node y. Taken from y through a coupling cap, it loads y and lowers the mirror pole (attempt 1). Taken from a complementary PMOS mirror, it adds a second lag of the same size (attempt 2). A mirror-free input (a differential pair) has no room at ss_cold: the pair, its tail and the 0.15 V swing need more than the 1.08 V supply leaves above the port's window, which is about 0.4 to 0.63 V by a hand estimate (attempt 9).

### A cascoded port has no headroom at ss_cold

A cascode takes a device's conductance off the port wherever the cascode saturates. With an NMOS cascode on xm7, the output side conducts 8 to 26 µS at every corner (attempts 12, 13 and 15), against 80 to 130 µS for xm7 alone, and up to 64 µS where a level shift pushes the cascode into triode. The feed side is the problem. The port sits at xm4's gate, 0.64 V at ff_cold to 0.76 V at ss_hot, so the PMOS feed has only 0.32 to 0.34 V under vdd at the slow corners. PSP gives these devices a saturation voltage of 0.17 to 0.32 V at the port current. In attempt 14 at ss_cold, code 8:

| device | size | vdss |
|---|---|---|
| xpa, feed | 18 µm, 0.26 µm | 233 mV |
| xpac, feed cascode | 12 µm, 0.13 µm | 225 mV |
| xm7c, output cascode | 12 µm, 0.13 µm | 169 mV |
| xm7, output | 6 µm, 0.13 µm | 217 mV |

The four take 0.84 V of the 1.08 V supply, which leaves 0.24 V for four margins of 100 mV and a swing of 0.15 V peak. A level shift at xm4's gate moves the port but adds no headroom, so one side runs near or into triode at some corner. Devices of lower density would bring vdss down to about 0.12 V, but at four to six times the width, and two such drains on the port exceed the 10 to 17 fF that f_self allows. An uncascoded feed at 1 µm (attempt 15) conducts 23 to 64 µS where it saturates, but it needs 0.37 V at ss_hot and falls into triode there (377 µS), and its 490 to 550 fF of gate capacitance lands on IT.

Where the port conductance did come down to 41 to 79 µS (attempt 15 at tt, ss_cold and ff_cold), Re Z at 5.25 GHz went to −300 to −870 Ω. The lag is then left alone, and the larger drains brought f_self down to 5.5 GHz at tt and 3.9 GHz at ss_cold, which raises it further. Cutting the conductance at its source therefore closes nothing by itself. It needs a lead term that tracks the lag, and a port capacitance that puts f_self at 1.5·f0 or more, and the cascoded forms gave neither.

The gain boosting in "Analysis and Design of Two Low-Power Ultra-Wideband CMOS Low-Noise Amplifiers With Out-Band Rejection" (Sec. III.C, eqs. 14 to 17) cascodes the input transconductor (M4 with M6), as ai52 already does. It lowers the series loss of eq. 17, but the parallel conductance G_p of eq. 14 still holds g_ds7 of the output device, which is the term at issue here.

### The lag alone

To see the lag without the port devices, xpa and xm7 were replaced in a scratch copy of the cell by ideal current copies (an F source of six times xp0's current and one of xmd's current), with 3 fF on y in place of xm7's gate and 100 kΩ on the port to hold its DC level. The bench netlist then reads, at code 8 (tt needed a .nodeset to find the operating point):

| corner | f_self | Re Z at 5.25 GHz | X at 5.25 GHz |
|---|---|---|---|
| tt | 9.77 GHz | −107 Ω | 358 Ω |
| ss_hot | 7.01 GHz | −390 Ω | 1433 Ω |
| ss_cold | 7.52 GHz | −416 Ω | 609 Ω |
| ff_cold | 10.2 GHz | −74 Ω | 316 Ω |

f_self at tt rose from 7.21 to 9.77 GHz, and the bench's port capacitance fell to 26 fF at ss_hot, against 55 to 59 fF for the committed cell at the other corners. The drains of the two output devices are therefore about half of the port capacitance. The lag alone changes by a factor of five over the corners at code 8, and is largest at the slow corners. Part of that is the self-resonance: the slow corners' larger inductance brings f_self down to 7.0 to 7.5 GHz, which raises a series term about twice as much as at tt. Part is the loop itself: with xm6's gate on vdd, which takes xm4 from −11 to +112 mV above vdsat at ss_cold, the ss_cold figure moved only from −416 to −361 Ω. A port conductance that balances it would have to follow the same factor, while the committed port's conductance moves only from 178 to 411 µS and peaks at ss_hot.

## Attempts

Every figure is from the schematic. "Bench" is the trap52 testbench with the cell under test copied into ip/ai52.sp: `signoff sim signoff/tafnotch.toml trap52 --corner C --schematic --samples 0`, C52 unchanged at 3.65 µm. "Scratch" is ai52 alone at the locked corner models: IT sunk by an ideal 67.4 µA source (53.8 and 79 µA for codes 1 and 15) with the DAC's output network (80 Ω and 37 fF, plus 21 fF) on IT, a 1 A AC current into the port with 5 fF of wire, and an ideal C52 of 23 fF (20.6 fF for the committed cell). Margins are PSP's vds − vdss at the operating point.

Rows 12 to 19 were run on the bench at all four corners (`--corner tt,ss_hot,ss_cold,ff_cold -j 2`), schematic, with no rppd port shunt. Their code-8 figures are listed as tt / ss_hot / ss_cold / ff_cold. Re Z at 5.25 GHz and f_self belong to the inductor alone (port voltage over the current through C52), from an .ac run of the bench's own netlist. G is the port conductance from PSP's gm and gds at the operating point, with a cascode counted as gds_c·gds_m/(gm_c + gds_c + gds_m).

| # | form | figures | why it failed |
|---|---|---|---|
| 1 | push-pull: xpa's gate AC-coupled from y (54 fF, 30 kΩ rppd to IT), xm4 4 µm, trap current 0.51 mA at code 8 against 1.32 mA, no port shunt | bench: no notch at any code at any corner. Scratch, tt: f_self 4.76 GHz, Re Z −41 Ω at 2 GHz and −620 Ω at 4 GHz | xpa's gate and coupling cap on y slow the mirror |
| 2 | push-pull from two mirrors: an NMOS CS from X (AC-coupled) into a PMOS diode drives xpa | bench: no notch at any corner. Scratch, tt: f_self 5.57 GHz, Re Z −473 Ω at 4 GHz and −1034 Ω at 5 GHz | a second lag of the same size |
| 3 | committed sizes, cascode and port shunt removed | bench: tt −390 to −78 Ω; ss_hot notch at 10 of 16 codes, +156 to +1036 Ω; ss_cold −502 to −124 Ω; ff_cold notch at 8 of 16 codes, −898 to −621 Ω; f_self/f0 1.11 to 1.28 | the lag is left without its balancing term |
| 4 | low-current loop without cascode or level shift (xm4 4 µm at 0.26 µm, 140 µA output), a triode shunt too small to conduct | bench: tt and ss_cold no notch; ss_hot −1073 to −253 Ω; ff_cold no notch. Scratch, ss_cold: every signal device saturated (port at 0.615 V), f_self 5.59 GHz | f_self sits close to f0, so the lag is raised several times |
| 5 | committed loop at half the current | scratch, code-8 current: Q 4.3 / 4.3 / −4.2 / 0.9 (tt / ss_hot / ss_cold / ff_cold) with the committed shunt, signal devices ≥ 74 mV above vdsat at ss_cold; without the shunt Re Z −881 Ω at 5 GHz at tt, f_self 5.2 to 6.0 GHz | the shunt no longer balances the lag |
| 6 | level shift at the input (22 µA through 10 kΩ, 96 fF across it), xm4 2.5 µm dense, no cascode, 1:1 mirror, xpa 9 µm at 0.13 µm | bench: f_self/f0 1.32 to 1.38 at every corner, port capacitance 24 to 26 fF; Re Z tt +25 to +625 Ω, ss_hot notch at 5 of 16 codes (+652 to +1527 Ω), ss_cold −334 to −5 Ω, ff_cold −195 to +1 Ω | loss spread of several hundred ohms over corners and codes |
| 7 | as 6, diode 4/3 of xm7, with an AC-coupled triode NMOS shunt whose gate sits on the bias diode vcd (none, 0.3/1 µm, 0.6/1 µm behind 150 fF) | bench, Re Z over the codes: tt +4 to +246, +61 to +305, +116 to +363 Ω; ss_hot +277 to +1616 Ω, notch missing at 1 to 3 codes; ss_cold −378 to −117, −294 to −51, −201 to +22 Ω; ff_cold −174 to −36, −97 to +23, −33 to +77 Ω | the shunt shifts the loss but does not narrow the spread |
| 8 | as 7 with the cascode back (xm6 10 µm on its own replica bias), xp4 at 0.5 µm | scratch, code-8 current: Re Z at 1 GHz 66 to 128 Ω, at f0 −170 (tt), +345 (ss_hot), −117 (ss_cold), −258 Ω (ff_cold); port gds 158 + 128 µS at tt; xm4 64 mV below vdsat at ss_cold | the port conductance and the lag still dominate |
| 9 | NMOS differential pair at the input, X driving xm7 directly and xpa through a coupling cap | scratch: the tail runs in triode at tt and ss_cold with a replica reference; with an ideal reference and a wider tail, Re Z 387 Ω at 1 GHz at tt, 166 nH at 2 GHz, f_self 2.7 GHz | no headroom for the pair; by a hand estimate the loss at 1 GHz is the sum of X's conductance, the port's drain conductance and the feed-through of X to the port through the output devices' gate-to-drain capacitance |
| 10 | committed cell without its shunt, xpa's gate bootstrapped from s6 (a 3 or 4 µm cap against 96 fF to vdd, so that xpa cancels most of the port's drain conductance) | scratch, tt: Re Z at 5 GHz −145 Ω without the coupling, −278 and −369 Ω with it; f_self 7.47, 6.83 and 6.46 GHz | confirms the size of the conductance term; with it gone the lag is left alone |
| 11 | committed loop at 0.7 of the current, the rppd shunt replaced by a triode NMOS at 0.13 µm whose gate sits on vcd, behind 337 fF | scratch, codes 1, 8 and 15: no notch at most points with 3 and 5 µm; with 8 µm, tt −575 to −429 Ω, ss_hot −447 to +473 Ω, ss_cold notch only at code 15 (−897 Ω), ff_cold −670 to −129 Ω | the loss stays negative at most corners and codes and changes sign over the codes at ss_hot |
| 12 | committed loop without its shunt, NMOS cascode xm7c (10 µm, 0.13 µm, gate on vc) under the port, feed xpa at 0.5 µm (36 µm) | bench: no notch at tt, ss_hot or ff_cold; ss_cold 7 of 16 codes at 3.17 to 3.42 GHz (Re Z −1327 to +1901 Ω). G 102 / 760 / 118 / 65 µS, Re Z at 5.25 GHz −853 / +168 / −251 / −294 Ω, f_self 5.83 / none / 3.81 / 6.87 GHz | xm7 keeps only 18 mV above vdsat at tt and falls to −54 mV at ss_cold, the feed runs in triode at ss_hot, and the lag is left without its balancing term |
| 13 | as 12 with xm7c at 12 µm and a cascoded feed: xpa (18 µm, 0.26 µm) under xpac (12 µm, 0.13 µm), whose gate sits at 0.15 V from a 22 µA copy of IT into 7 kΩ | bench: no notch at any code or corner. G 97 / 221 / 100 / 35 µS, Re Z −568 / −1360 / −977 / −365 Ω, f_self 6.22 / 4.78 / 4.70 / 6.69 GHz | xpa and xpac both run in triode at tt, ss_hot and ss_cold (down to −222 mV), because the port at xm4's gate leaves 0.33 to 0.5 V for the feed |
| 14 | as 13 with a 0.2 V level shift at the input (22 µA from IT through 9 kΩ into the port, 96 fF across it) and xpac's gate on ground | bench: no notch at tt, ss_cold or ff_cold; ss_hot 7 of 16 codes at 3.16 to 3.51 GHz. Port 0.51 / 0.58 / 0.62 / 0.48 V, G 75 / 136 / 47 / 75 µS, Re Z −907 / +55 / −925 / −529 Ω, f_self 5.86 / 3.38 / 4.43 / 6.34 GHz | the shift moves the shortage to the NMOS side (xm7c −49 mV at tt, −96 mV at ff_cold), and xpac stays 3 to 67 mV into triode at tt and the slow corners |
| 15 | as 12 with xm7c at 12 µm and an uncascoded long feed, xpa 60 µm at 1 µm | bench: no notch at tt or ff_cold; ss_hot 2 and ss_cold 5 of 16 codes, all below 3.5 GHz. G 64 / 398 / 79 / 41 µS, Re Z −872 / +59 / −299 / −411 Ω, f_self 5.52 / none / 3.87 / 6.29 GHz | the feed falls into triode at ss_hot (−73 mV), its drain lowers f_self and its gate puts about 500 fF on IT; with the conductance cut, the lag is left alone |
| 16 | as 15 with a 0.15 V level shift at the input (22 µA through 6.8 kΩ, 96 fF across it) | bench: no notch at tt, ss_hot or ff_cold; ss_cold 7 of 16 codes at 3.0 to 3.2 GHz. G 64 / 264 / 55 / 66 µS, Re Z −1291 / +62 / −194 / −635 Ω, f_self 5.23 / none / 3.56 / 5.96 GHz | xm7c runs in triode at tt and ff_cold (−2 and −57 mV); at ss_hot the loop's DC point moves (x at 0.17 V) and xm4, xm6 and xm5 fall 195 to 234 mV into triode |
| 17 | feed off the port: xm7c and the committed xpa on an inner node z, coupled to the port by 15 fF, with DC through 6.8 kΩ that carries 22 µA from IT, so z sits 0.15 V under the port | bench: tt 3 of 16 codes at 4.34 to 4.55 GHz (Re Z −1330 to −728 Ω), ss_hot 1 and ss_cold 7 codes below 3.4 GHz, ff_cold none. Re Z at 5.25 GHz −2202 / +189 / −609 / −1569 Ω, f_self 5.11 / none / 3.87 / 5.55 GHz, Re Z at 1 GHz 244 Ω at tt | the resistor conducts beside the small tap, the tap halves the output transconductance so the inductance rises and f_self falls, and the loop's DC point moves at ss_hot as in 16 |
| 18 | committed cell without its shunt, with a cap_cmim from xm5's gate to the port as a lead on the mirror's lag (none, about 4, 7 and 12 fF) | bench: no notch at ff_cold with any of them, and none at tt below 12 fF, where 9 codes notch with Re Z −1254 to −429 Ω. Re Z at 5.25 GHz −231, −335, −477 and −844 Ω at tt, −3756, +1127, +729 and +516 Ω at ss_hot, −1135, −1744, −1615 and −759 Ω at ss_cold, −160, −220, −292 and −435 Ω at ff_cold; f_self at tt 7.32, 6.75, 6.34 and 5.91 GHz. An ideal 2 or 5 fF from x, y or s6 to the port instead, tt: −268 to −407 Ω at 5.25 GHz, f_self 6.5 to 7.0 GHz | every cap onto the port lowers f_self, and the lag's rise outweighs the lead; the port's own swing also reaches xm5's gate through the cap |
| 19 | committed loop with the rppd shunt replaced by a triode NMOS (0.13 µm, 1, 1.5 and 2 µm) behind the same 15 µm cap_cmim, its gate on a filtered replica of y (xm5 and xmd at 1/8 into a diode, 20 kΩ and 54 fF), so that its conductance follows the mirror's overdrive | bench at 2 µm: tt Re Z 66 / 167 / 281 / 425 / 573 Ω at codes 0 / 4 / 8 / 12 / 15, ss_hot no notch, ss_cold 11 to 588 Ω, ff_cold −235 to +107 Ω; f_self/f0 1.14 to 1.18. At 1.5 µm tt −492 to +33 Ω, ss_hot notch at 4 codes, ss_cold −627 to +14 Ω, ff_cold −864 to −396 Ω. At 1 µm no notch at ff_cold and negative loss at most codes elsewhere | the shunt's term grows about 500 Ω from code 0 to code 15 while the lag does not, so it tracks neither the codes nor ff_cold, and ss_hot still loses its notch |

Only attempt 6 and its variants moved a budget: f_self rose from 1.15 to about 1.35·f0, with no port shunt. None beats the committed cell at the corners, because their loss changes sign between ss_cold and ss_hot. Attempts 12 to 17 brought the port conductance at code 8 down to 35 to 79 µS at some corners, against 178 to 411 µS for the committed cell, but none formed a notch above 4.6 GHz at any corner. The lead of attempt 18 made the loss more negative at tt and ff_cold at every size. A triode shunt biased at the mirror's own overdrive (attempt 19) tracks the corners at code 15 (573 Ω at tt, 588 Ω at ss_cold) but spreads by about 500 Ω over the codes.

## Fix

Not done. The committed ai52 and C52 stay as they are, and the trap52 rows stay on the pending list.

A form that holds the window needs a port conductance below about 20 µS while it carries the class-A current of the current line, and that is out of reach of this kit's output devices at the capacitance f_self allows. Before ai52 is redrawn, revisit these together in the plan: the current line (output DC at least 0.28 mA at the lowest trimmed code), the loss window at X0 1250 to 1400 Ω, and f_self of 1.5·f0 or more. If the current line is kept, the window needs a cancelling term that tracks the output devices' conductance over the corners, which the loop's lag does not do (see the gds table above).

The committed cell is still the best form on the bench. Against the budget, from the schematic (`trap52` and `trap52_margins` at the four corners, C52 at 3.65 µm, figures as tt / ss_hot / ss_cold / ff_cold):

| budget | target | committed ai52 |
|---|---|---|
| X0 at code 8, tt | 1250 to 1400 Ω | 1258 Ω, at 6.15 GHz |
| f_self/f0 at code 8 | 1.5 to 1.8 | 1.17 / no notch / 1.18 / 1.15 |
| Re Z over the 16 codes | 35 to 90 Ω, no shunt sized for one corner | 69 to 145 / no notch / 354 to 605 / −93 to +112 Ω, with the rppd shunt |
| signal devices above vdsat at ss_cold | 100 mV | xm4 −11 to −21 mV, and the bias device xpc −126 mV |
| output DC at code 0 | 0.28 mA | 294 / 281 / 174 / 272 µA |
| trap supply over output current, code 8 | at most 2 for the inductor | 1.32 mA over 374 µA at tt, DAC included |
| 5.25 GHz between codes 1 and 14 | spare_lo and spare_hi positive | spare_lo −6.0 % at tt and −10.4 % at ff_cold, spare_hi −4.2 % at ss_cold |
| f0 steps | at most 2.4 %, monotonic | 0.7 to 1.8 / no notch / 0.9 to 1.8 / 1.2 to 2.1 %, monotonic |

Attempts 12 to 17 show that the port cannot be cascoded on both sides at 1.08 V with 100 mV margins and 0.15 V of swing (section "A cascoded port has no headroom at ss_cold"). One cascoded side and one long feed reaches 41 to 79 µS at three corners, mostly above the 16 to 50 µS that the window allows, and 398 µS at ss_hot. A lead taken through a small capacitance onto the port (attempt 18) makes the loss more negative, and a triode shunt at the mirror's own overdrive (attempt 19) follows the corners at code 15 but not the codes, so the lag still has no cancelling term that tracks it. Two things are left for the next form: a lead inside the loop that puts no capacitance on the port, and a DC point of the loop that holds at ss_hot, where x falls to 0.17 V once the port current rises.
