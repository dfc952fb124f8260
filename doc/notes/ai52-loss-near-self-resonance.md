# ai52 works too close to its self-resonance

## Seen

The committed ai52 (the first cut, still in ip/) was run on the trap52 block testbench (benches/trap52.sp, schematic, real node D, IR52 from the bias block).

| corner | f0 at code 8 | Re Z at f0, code 8 | Q over the 16 codes | least vds − vdsat |
|---|---|---|---|---|
| tt | 5.257 GHz | 14.9 ohm | 15 to 69 | −211 mV (xpc), xm4 80 mV |
| ss_hot | 4.025 GHz | 588 ohm | 1.0 to 2.9, no notch at codes 12 to 15 | −243 mV (xpc), xm4 −38 mV |
| ss_cold | 4.392 GHz | 264 ohm | 1.4 to 7.0 | −182 mV (xpc), xm4 −35 mV |
| ff_cold | 6.397 GHz | −43 ohm | negative at every code | −150 mV (xpc) |

At tt the inductor reads 23.0 nH at f0 (X0 = 760 ohm) and the trap cap 39.8 fF. The inductor self-resonates at 6.87 GHz. It reads 14.6 nH at 4 GHz. A plain fit of L in parallel with C to these three figures gives 9.5 nH and 56 fF, so most of the 23 nH at f0 is the rise toward the self-resonance. With an ideal 378 uA source in place of xpa, the self-resonance rose to 7.77 GHz, so xpa (its drain and its coupling to IT) accounts for about 12 fF. PSP gives xm4 a cgg of only 4.6 fF, and the wire loads on the port are 7 fF, so much of the rest is the loop's own behaviour rather than a single device. The spread of f0 at code 8 is −23 % / +22 % over the four corners.

The form also follows the supply. At tt, f0 at code 8 is 4.72 GHz at 1.08 V and 5.59 GHz at 1.32 V, and Q at 1.32 V is negative at every code. The cascode-bias feed xpc is in triode, so the cascode gate and the currents move with VDD.

Under swing the notch does not hold. At tt the f0 shift is −14 % at 84 mV on the port and −25 % at 111 mV. The drive that should give 150 mV gives only 111 mV, because the trap detunes. At 4 GHz, L rises 14 % at 69 mV and 56 % at 176 mV.

## Cause

f0/f_self is 0.77 at tt. Close to the self-resonance every series term of the inductor is raised by about 1/(1 − (f/f_self)²)², which is 5 to 7 here. Two terms of about 480 ohm each then meet at f0. The port shunt gives +X0²/R_shunt ≈ 760²/1.2 kohm. The lag of the xm5 and mirror path gives about the same with the opposite sign. Without the shunt the trap reads −340 ohm at f0 (attempt 1 below). Divided by the amplification this is about −60 ohm, an excess-phase pole near 60 GHz, so the lag itself is modest and the self-resonance makes it large.

Further terms of 50 to 100 ohm come from bias nodes that are not quite quiet at RF. At tt, code 8, a larger bypass on the mirror gate IT (1.35 pF instead of 150 fF) moved the loss from +15 to −82 ohm, a larger cascode-gate bypass (600 fF instead of 54 fF) to −32 ohm, and a larger C_F (600 fF instead of 150 fF) to −39 ohm. The ideal source in place of xpa moved it to −82 ohm too. Part of today's positive loss is therefore ripple on IT, whose impedance also depends on the DAC's output, and on the cascode gate. None of these terms tracks the lag. Without the port shunt (rppd 100 times longer) there is no notch at code 8.

The loss window is 9.5 to 25 ohm at X0 = 760 ohm (X0/80 to X0/30). Holding it needs the two 480 ohm terms to track within about 2 % over process, temperature, code and supply. No shunt of a different physical origin does that. The same amplification makes f0 and L sensitive to swing, because a small change of the intrinsic L moves the effective L several times as much.

## Attempts

All were run on a reduced copy of the block testbench (codes 0, 8 and 15, no transient), schematic.

1. Cascode gate tied to VDD, with xm4 and xm6 at 14 um, xm5 at 10 um and the mirror at 8 um, and no port shunt. The trap read −343 ohm at f0 at tt (Q −2.3), with f_self 6.1 GHz. xp4 fell to −30 mV at tt and −81 mV at ff_cold. This is the size of the lag term the shunt must cancel.
2. Cascode gate at VDD with the committed sizes, and the rppd shunt replaced by a short triode NMOS (l = 0.13 um) whose gate sits on a diode fed by a copy of IT, so that its conductance follows the code. At 5 um the loss ran from −240 ohm at code 0 through −10 ohm at code 8 to +200 ohm at code 15 at tt. Code tracking made the spread worse than the fixed rppd, which keeps 24 / 15 / 47 ohm at codes 0 / 8 / 15.
3. The committed form with the triode shunt (l = 0.26 um) biased from a fixed copy of the DAC reference (a new ai52 pin on trap52's iref node). At tt code 8 the loss was −16, +8, +33, +82 and +242 ohm for 2.0, 2.1, 2.2, 2.4 and 3 um. That is about 50 ohm for 10 % of shunt conductance. At 2.1 um the four corners gave Q 17 to 92 at tt, 1.9 to 4 at ss_hot, 1.7 to 2.8 at ss_cold, and negative loss at every code at ff_cold.
4. Attempt 3 with the cascode gate at VDD and the level-shift sink widened. xm4 reached 78 mV at ss_cold, but xm6 kept only 6 to 23 mV and xm5 fell to −16 mV at code 15, and the ss_cold Q stayed at 2 to 5.

None of them beat the committed form at the corners, so the committed ai52 stays.

## Fix

Not done. A form that can hold the window needs f_self at about twice f0 (10.5 GHz or more). There the amplification stays under 1.8, and a tracking term of ±10 % is then enough. At X0 = 760 ohm this means an inductance of its own near 17 nH with no more than about 13 fF across the port, the 7 fF of wire load included, against 9.5 nH and 56 fF today. The present port carries xm4's gate, the drains of xpa (18 um) and xm7, and the shunt. A form with a smaller port device and a feed that does not sit on the port is needed, with headroom for 0.15 V of swing.
