# ai24 without the cascode (tried, not kept)

A two-transistor-high ai24 was tried for headroom. xm4 (16 um / 0.26 um) drove X directly, xp4 loaded it, and R_F with xcf carried X to xm5's gate, with the cascode xm6 and its bias (xmcs, xrc, xcc) removed and a triode shunt at the port (see the note "ai24 loss window at the corners"). Both transconductors fit 1.08 V with room to spare, and the trap's loss no longer moved with the code. The form is not kept, because its low Q cost the notch depth (see "Not kept" below), so ai24 in ip/ is still the cascoded first cut, and the headroom budget stays open.

## Seen

With the cascoded form, the trap24 testbench (schematic, code 0, 8 and 15, least margin) gave these figures at ss_cold and 1.08 V:

| reference | xm6 | xm4 | xpa | xp4 |
|---|---|---|---|---|
| bias block with a plain copy of IREF | 40 mV | 89 mV | 103 mV | 284 mV |
| constant-gm trap reference | 9 mV | 140 mV | 157 mV | 326 mV |

The stack of xm4, xm6 and xp4 had about 0.4 V to spare at ss_cold, but the spare sat almost all in xp4. X sits at vdd - vsg5 + I_ms * R_F and the cascode gate a fixed drop below vdd. Both level shifts are currents through resistors, so they grow with the DAC code and with the corner's current, while xp4's need grows only as the square root of the current.

The loss at f0 also followed the cascode. At ss_hot and 1.08 V, xm6 kept 13 to 25 mV, the output resistance at X fell, and the trap's loss rose to 40 to 60 ohm. Where xm6 had margin the loss was 20 to 40 ohm lower.

## Attempts

1. Longer R_F (32 um, about 16 kohm) and a smaller cascode-gate drop (xrc 2.4 um). At ss_cold xm6 reached 79 mV, but xp4 fell to -86 mV at tt and -86 mV at ff_cold, both at 1.32 V.
2. Every PMOS copy twice as wide, with R_F at 28 um. The wider xp4 added capacitance at X, so f0 at code 8 fell by about 10 % at tt and the port capacitance grew from 55 to 64 fF. With the constant-gm reference xm6 still kept only 39 mV at ss_cold.
3. A cascode gate referred to ground, from a narrow NMOS diode (0.3 um / 0.26 um) fed by a PMOS copy. The diode gave only 65 mV above xm4's vgs, so xm4 went 88 mV into triode at ss_cold. A gate near 0.95 V would leave the PMOS feed no room at 1.08 V (it was already 140 mV in triode at ss_hot).
4. The cascode removed and xm4 made longer (0.26 um) for its own output resistance. This is the form tried below.

## Result of the form tried

Trap24 testbench, schematic, least vds - vdsat over codes 0, 8 and 15, at 1.08 V:

| corner | reference | signal devices (xm4, xp4, xpa, xm5, xmd, xm7) | bias devices (xpr, xms, xpc) |
|---|---|---|---|
| ss_cold | bias block with a plain copy of IREF | 227 mV (xpa) | 112 mV (xpr) |
| ss_cold | constant-gm copy | 278 mV (xpa) | 162 mV (xpr) |
| ss_hot | bias block with a plain copy of IREF | 195 mV (xpa) | 84 mV (xpr) |
| ss_hot | constant-gm copy | 118 mV (xpa) | 14 mV (xpr) |

At 1.32 V the least margin is 156 to 186 mV (xp4) at tt and ff_cold. The replica feed xpr and the level-shift sink xms run short at ss_hot with the constant-gm reference, because that reference gives about 1.8 times the ss_cold current there. Neither carries signal, but a longer or wider xpr is the next step if that reference lands.

Without the cascode, Cgd of xm4 couples the port to X, whose swing lags the port by 90 degrees. This gives a negative port conductance that grows with gm4, and the shunt in the note "ai24 loss window at the corners" has to cover it.

## Not kept

In the whole circuit, after the trim pick and with the trap reference (ac bench, schematic), the uncascoded ai24 gave rej_2g44 of 15.1 dB at tt, where the cascoded first cut gives 27.4 dB. At ss_cold it gave 7.2 dB against 5.0 dB, and at ff_cold both forms met every rejection row. The cascoded first cut stays in ip/ because it meets the rejection rows at tt. Its least margin on the trap24 testbench at tt is 83 mV.
