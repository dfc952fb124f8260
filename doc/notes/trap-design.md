# Trap design, first cut

Each trap is a cap_cmim from node D to port A of an active inductor, with the inductor from A to ground. A 4-bit tdac sets the inductor's bias current through IT. All figures below come from the trap testbench (benches/trap.sp) at the typical corner, schematic.

## Active inductor

The inductor is a gyrator built from two transconductors and the capacitance of the node between them:

- M4 (NMOS, gate on A) integrates its drain current on node X, which is loaded by the PMOS mirror output xp4.
- M5 (PMOS, gate on X) drives the NMOS mirror xmd/xm7, and xm7's drain returns the current to A.

The NMOS mirror provides the inversion that a source follower provides in the reference design, so L = C_X/(gm4 · gm5 · gm7/gmd). No device sits on top of another, and the DC loop sets A at VGS4 and X at VDD − VSG5. The reference form from "Analysis and Design of Two Low-Power Ultra-Wideband CMOS Low-Noise Amplifiers With Out-Band Rejection" (Sec. III-C) needs the follower gate at VGS4 + VGS7 above ground. That is above the 1.08 V supply at ss_cold, so it was not simulated.

The first cut has no cascode, booster or feedback resistor. The output resistance at X sets the series loss (about 1/(G · R_X)). The delay of the NMOS mirror sets a negative loss that grows with frequency. Depth therefore comes from balancing the two. ai24 uses 0.5 um PMOS loads and a 0.26 um M4 for R_X. ai52 uses dense 0.13/0.26 um devices for a low port capacitance, and a 2.4 kohm rppd shunt, AC-coupled at A, to cancel the negative loss.

| device | ai24 | ai52 | current at code 8 |
|---|---|---|---|
| xp0 reference diode | 4u/0.5u, 2 fingers | 4u/0.26u, 2 fingers | 69 uA (DAC) |
| xp4 load at X | 14u/0.5u | 14u/0.26u | 236 / 244 uA |
| xpa port source | 12u/0.5u | 12u/0.26u | 203 / 204 uA |
| xm4 | 12u/0.26u | 8u/0.13u | 236 / 244 uA |
| xm5 | 12u/0.13u | 8u/0.13u | 216 / 206 uA |
| xmd, xm7 | 8u/0.13u each | 5u/0.13u each | 216, 203 uA |

## DAC

The tdac mirrors the 50 uA at IREFD into 2 uA units (reference 25 units wide). A self-cascode reference (mirror, closed switch replica and cascode share one gate) gives the cascode bias without a second current. Each unit steers its current to IOUT or to VDD with a switch pair driven by the pin and by its inverter. The base current is 24 units (48 uA) and is always on. Code 8 gives 64 uA. f0 follows roughly the square root of the current, so a base of at least 21 units is needed to keep every step under 2.4 %, and that limits the range to about −13.5 % / +10 %.

## Figures at tt, schematic

| figure | trap24 | trap52 |
|---|---|---|
| f0 at code 8 | 2.441 GHz | 5.247 GHz |
| Re Z at f0, code 8 | 4.0 ohm | 9.4 ohm |
| L at f0 (Im Z_ai / w0) | 14.4 nH | 20.6 nH |
| X0 = w0 L | 220 ohm | 680 ohm |
| Q at f0 | 56 | 73 |
| trap cap | 296 fF | 44.6 fF |
| port capacitance (from Z_ai at 19 GHz) | 48 fF | 30 fF |
| f0 range, code 0 / 15 | −13.5 % / +9.9 % | −13.6 % / +9.9 % |
| largest step | 2.13 % | 2.16 % |
| supply current, code 0 / 8 / 15 | 0.61 / 0.75 / 0.86 mA | 0.61 / 0.75 / 0.87 mA |
| least vds − vdsat | 267 mV (xp4) | 261 mV (xpa) |

The real part of the node impedance at D (80 ohm network plus the trap) stays positive from 0.5 to 15 GHz at all 16 codes. The trap's own real part goes strongly negative near the inductor's self-resonance (about 5 GHz for ai24 and 7 GHz for ai52). The node network loads that resonance at tt, but the kick bench must confirm it.

X0_52 is 680 ohm against the plan's 360 ohm, because the port capacitance brings the self-resonance of ai52 close to 5.25 GHz and L rises steeply there. Linearity against port swing has not been measured.
