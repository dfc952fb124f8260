# ai24 loss window at the corners (open)

The trap's loss at f0 must stay inside X0/80 <= Re Z <= X0/Q_min at every corner, code and supply end. The uncascoded ai24 that was tried (see the note "ai24 without the cascode") keeps the lower edge everywhere, so the trap never shows negative loss, but Q is far below Q_min except at ff_cold.

## Q_min

Q_min = 30 is used, with X0 about 265 ohm at tt. It is worked out for a resistive node D of 155 ohm at 2.44 GHz, with 3 dB kept over the specification's rejection rows. 23 dB at 2.44 GHz with the notch 1.2 % off (the trim residual) needs Q >= 27. 20 dB at the full 2 % offset needs Q >= 21. 13 dB across 2.40 to 2.48 GHz at a 2 % offset needs only Q >= 7.

Note that the testbench's node D without trap52 reads 85.5 + j54.6 ohm at 2.44 GHz (tt, `rd_2g44_ohm`, `xd_2g44_ohm`). Against that node the same 23 dB needs Q >= 76, so the rejection rows in the whole circuit depend on how trap52 and the load set node D at 2.44 GHz.

## Form of the loss

The rppd shunt at the port is replaced by a triode NMOS shunt (xmt, 3.3 um / 0.13 um) AC-coupled through 1 pF. Its gate sits on an NMOS diode (xmr) fed from a 1:3 copy of the DAC current at about xm4's current per square, so its conductance has the same device type and bias as the gyrator terms it cancels. The coupling cap was raised from 340 fF to 1 pF because with 340 fF in series (192 ohm at 2.44 GHz) the shunt's real part moved only 4 % for a 20 % change of the triode's conductance.

The negative terms are the mirror's lag and, since the cascode was removed, xm4's Cgd working into the lagging swing at X. Both grow with gm4, as the shunt does. The positive terms are the output conductances at X and at the port, and these rise at high temperature and at 1.08 V.

## Seen

Trap24 testbench, schematic, bias block with a plain copy of IREF, Re Z at f0 over all 16 codes and at the code nearest 2.44 GHz:

| corner, supply | Re Z, all codes | code nearest 2.44 GHz | Re Z there | Q there |
|---|---|---|---|---|
| tt, 1.2 V | 36.4 to 37.3 ohm | 8 (2.456 GHz) | 36.4 ohm | 7.2 |
| tt, 1.08 V | 45.4 to 47.3 ohm | 11 | 45.4 ohm | 5.8 |
| tt, 1.32 V | 30.4 to 32.4 ohm | 5 | 30.4 ohm | 8.7 |
| ss_cold, 1.08 V | 34.1 to 35.2 ohm | 12 | 34.1 ohm | 7.0 |
| ss_cold, 1.32 V | 17.1 to 17.4 ohm | 4 | 17.2 ohm | 13.9 |
| ss_hot, 1.08 V | 67.2 to 71.0 ohm | 15 (2.098 GHz) | 67.4 ohm | 4.1 |
| ss_hot, 1.32 V | 46.1 to 47.6 ohm | 15 (2.344 GHz) | 46.8 ohm | 5.3 |
| ff_cold, 1.08 V | 21.4 to 23.4 ohm | 0 (2.469 GHz) | 21.4 ohm | 13.5 |
| ff_cold, 1.32 V | 9.2 to 14.3 ohm | 0 (2.655 GHz) | 9.2 ohm | 29.3 |

With the constant-gm trap reference, the least Re Z is 5.4 ohm (ff_cold, 1.32 V) and the largest 68 ohm (ss_hot, 1.08 V). The loss now moves by 6 ohm or less over the codes at every corner and supply end, where the cascoded form moved by 15 to 30 ohm. The node's real part at D is negative near 11 to 12 GHz at every corner, but node D without the trap is already negative there (`ren_min_ohm` -5.9 ohm at tt), and the trap raises it.

## Attempts

1. Triode shunt through 340 fF on the cascoded inductor, 1.6 to 8 um wide. 3.2 um matched the rppd shunt at tt (Q 44), but Re Z ran from -12 ohm (ss_cold) to +19 ohm (ss_hot) at code 8. Sized for positive loss at every corner (4.5 um), Q at tt was 8.
2. Coupling cap 1 pF, triode 3 um, cascoded inductor. The spread between ss_cold and ss_hot fell from about 30 to 24 ohm at code 8, and the cold corners were negative again.
3. Mirror xmd/xm7 at half width for a faster pole. The lag shrank, every corner moved up by about 15 ohm, and the spread stayed.
4. No cascode (the form tried), with the mirror at 0.2 um for less output conductance at the port. Loss is flat over the codes, positive at every corner, and spreads by about 58 ohm from ff_cold at 1.32 V to ss_hot at 1.08 V.
5. xm4 at 0.4 um for more output resistance at X, shunt 2.5 um. The port capacitance rose from 69 to 104 to 109 fF, and Re Z still spread from -24 ohm (ff_cold, 1.32 V) to +41 ohm (ss_hot, 1.08 V).
6. The shunt's gate diode at xm4's own length (1.33 um / 0.26 um). Its lower overdrive weakened the shunt, Re Z fell by 20 to 40 ohm and spread by 14 ohm over the codes at ff_cold, so the shorter diode stays.

## What the positive loss follows

At tt and code 8 the loss falls from 45.5 ohm at 1.08 V to 30.7 ohm at 1.32 V. X sits at vdd - vsg5 + I_ms * R_F, so xm4's vds follows the supply (0.55 V and 0.81 V) and its output resistance with it, while xp4 keeps about 0.52 V. Raising X at 1.08 V by a larger level-shift current (xms at 2 um / 1 um or 4 um / 2 um, X at 0.60 and 0.64 V) raised the loss to 55 and 66 ohm, because xp4's vsd fell. The loss at X is therefore set by both output resistances there, one following the supply and one following the level shift. A longer xpa (1 um) or xm5 (0.2 um) left the supply dependence at 15 to 16 ohm.

## Open

The lower edge holds with 6 ohm of margin at the worst corner. The upper edge misses by 10 to 60 ohm everywhere except ff_cold at 1.32 V. What remains is the temperature and supply dependence of the positive terms (output conductance at X and at the port), which a shunt that follows gm4 cannot take out. Longer xm4 or xpa would lower them, at the cost of port capacitance, which is already 69 fF and puts the inductor's self-resonance near 4.7 GHz.

## Not kept

The form with positive loss everywhere had Q near 7 at tt, so the whole circuit's rej_2g44 fell to 15.1 dB at tt (ac bench after the trim pick, schematic). ai24 in ip/ is the cascoded first cut with its rppd port shunt, which reads Q 49 at tt (trap24 testbench) and whose loss still turns negative at the cold corners. This budget stays open.
