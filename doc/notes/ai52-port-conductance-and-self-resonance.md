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

## Attempts

Every figure is from the schematic. "Bench" is the trap52 testbench with the cell under test copied into ip/ai52.sp: `signoff sim signoff/tafnotch.toml trap52 --corner C --schematic --samples 0`, C52 unchanged at 3.65 µm. "Scratch" is ai52 alone at the locked corner models: IT sunk by an ideal 67.4 µA source (53.8 and 79 µA for codes 1 and 15) with the DAC's output network (80 Ω and 37 fF, plus 21 fF) on IT, a 1 A AC current into the port with 5 fF of wire, and an ideal C52 of 23 fF (20.6 fF for the committed cell). Margins are PSP's vds − vdss at the operating point.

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

Only attempt 6 and its variants moved a budget: f_self rose from 1.15 to about 1.35·f0, with no port shunt. None beats the committed cell at the corners, because their loss changes sign between ss_cold and ss_hot.

## Fix

Not done. The committed ai52 and C52 stay as they are, and the trap52 rows stay on the pending list.

A form that holds the window needs a port conductance below about 20 µS while it carries the class-A current of the current line, and that is out of reach of this kit's output devices at the capacitance f_self allows. Before ai52 is redrawn, revisit these together in the plan: the current line (output DC at least 0.28 mA at the lowest trimmed code), the loss window at X0 1250 to 1400 Ω, and f_self of 1.5·f0 or more. If the current line is kept, the window needs a cancelling term that tracks the output devices' conductance over the corners, which the loop's lag does not do (see the gds table above).
