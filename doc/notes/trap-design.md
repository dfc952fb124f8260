# Trap design

Each trap is a cap_cmim from node D to port A of an active inductor, with the inductor from A to ground. A 4-bit tdac sets the inductor's bias current through IT. The figures below come from the trap testbench (benches/trap.sp) at the typical corner, schematic, where node D is a 2 nH coil and 80 ohm. In the whole circuit (ac bench, tt, schematic) code 8 puts the notches at 2.45 and 5.26 GHz.

## Active inductor

The inductor is a gain-boosted gyrator in the sense of "Analysis and Design of Two Low-Power Ultra-Wideband CMOS Low-Noise Amplifiers With Out-Band Rejection" (Sec. III-C): a cascode transconductor, a feedback resistor and a second transconductor that returns the current to the port.

- xm4 (NMOS, gate on A) and its cascode xm6 integrate the drain current on node X. xm6 raises the output resistance at X, so the loss of the integrator is small, and it keeps xm4's Miller capacitance off the port.
- R_F (xrf, rppd) joins X to the gate of xm5. It carries the level-shift current of xms, so X sits 0.24 V (ai24) or 0.3 V (ai52) above xm5's gate. xcf carries the signal across R_F.
- xm5 (PMOS, gate at g5) drives the NMOS mirror xmd/xm7, and xm7's drain returns the current to A. The mirror gives the non-inverting stage that a source follower gives in the reference.

The level shift is what makes the cascode fit. Without it, X sits at VDD − VSG5 and xm4 falls into triode (see the note "Cascoded active inductor puts xm4 in triode"). The reference's own form needs its follower gate at VGS4 + VGS7 above ground, which is above the 1.08 V supply at ss_cold.

The two cells differ in their cascode bias. In ai24 the cascode gate sits a fixed rppd drop below VDD, so xm6 and the load above it move with the supply together. Its bypass cap_cmim must be large (340 fF): with 54 fF the gate moved at 2.4 GHz and Q fell from 49 to 22. In ai52 it is a diode plus an rppd drop above ground, fed from a PMOS copy that runs in triode at tt. ai52 loses its headroom at ss_cold (see the note "ai52 has no headroom at ss_cold").

With the loss at X nearly gone, the mirror's lag sets a negative series loss that grows as f squared. A shunt rppd at A, AC-coupled through a cap_cmim, adds a loss that grows the same way and sets the Q (see the note "Gain-boosted inductor has negative loss").

| device | ai24 | ai52 | current at code 8 |
|---|---|---|---|
| xp0 reference diode | 6u/0.5u, 3 fingers | 3u/0.26u, 3 fingers | 67 uA (DAC) |
| xp4 cascode load | 28u/0.5u | 21u/0.26u | 299 / 428 uA |
| xpa port feed | 24u/0.5u | 18u/0.26u | 264 / 370 uA |
| xm4 | 12u/0.13u | 10u/0.13u | 278 / 408 uA |
| xm6 | 20u/0.13u | 10u/0.13u | as xm4 |
| xm5 | 12u/0.13u | 8u/0.13u | 270 / 375 uA |
| xmd, xm7 | 8u/0.13u each | 6u/0.13u each | 270 / 375 uA |
| R_F | 11 kohm | 15 kohm | 21 / 20 uA |
| port shunt | 1.1 kohm | 1.2 kohm | ac only |

## Figures at tt, schematic

| figure | trap24 | trap52 |
|---|---|---|
| f0 at code 8 | 2.411 GHz | 5.209 GHz |
| Re Z at f0, code 8 | 5.5 ohm | 12.8 ohm |
| L at f0 | 17.6 nH | 23.4 nH |
| X0 = w0 L | 266 ohm | 767 ohm |
| Q at f0 | 49 | 60 |
| trap cap | 248 fF | 40 fF |
| port capacitance (from Z_ai at 19 GHz) | 50 fF | 44 fF |
| f0 range, code 0 / 15 | −12.8 % / +8.7 % | −10.4 % / +6.2 % |
| largest step | 2.04 % | 1.68 % |
| supply current at code 8 | 1.01 mA | 1.28 mA |
| least vds − vdsat, signal devices, tt | 123 mV (xp4) | 83 mV (xm4) |
| least vds − vdsat, signal devices, ss_cold | 80 mV (xm6) | −45 mV (xm4 in triode) |

The cascode-bias feed xpc of ai52 runs in triode at tt (vds 0.2 V against a vdss of 0.3 V). It only sets the current into the bias diode, so the cascode gate then follows VDD more than it would with a saturated feed. The real part of the node impedance at D stays positive from 0.5 to 15 GHz at all 16 codes at tt. The trap's own real part goes strongly negative near the inductor's self-resonance (about 5 GHz for ai24 and 7 GHz for ai52), where the trap's impedance is large and node D loads it.

The range falls short of the plan's ±17 %. A linear DAC under square-root tuning cannot give both that range and steps of at most 2.4 % (see the note "DAC steps of 3.4 % near code 0").
