# f0 spread over corners is not held by the reference

## Seen

The plan asks for f0 at the nominal code within +-11 % of its target at tt, ss_hot, ss_cold and ff_cold. With the present ai24 and ai52, no reference law reaches it. Trap bench (benches/trap24.sp, and a scratch copy of it fed from the bias block), schematic, code 8:

| reference | current at ss_hot / ss_cold / ff_cold against tt | trap24 f0 against 2.44 GHz, tt / ss_hot / ss_cold / ff_cold | trap52 f0 against 5.25 GHz, tt / ss_hot / ss_cold / ff_cold |
|---|---|---|---|
| plain copy, 50 uA at every corner | 1 / 1 / 1 | -1.5 / -16.2 / -2.0 / +13.8 % | -0.9 % / no notch / -11.7 / +15.5 % |
| trap reference (constant gm, ip/trapref.sp) | 1.025 / 0.624 / 0.885 | -0.9 / -14.8 / -22.9 / +6.9 % | -0.4 % / no notch / -24.5 / +8.9 % |
| half of each, interpolated | 1.02 / 0.81 / 0.94 | about 0 / -15 / -12 / +11 % | about 0 % / no notch / -19 / +13 % |

The last row is interpolated from the trap bench's f0 against the DAC reference current at each corner (25 to 70 uA, with an earlier cut of the DAC), not simulated as a circuit. The code-range check of each row is in the note "Switched-cascode tuning DAC". At the crossings, run once outside CI with a scratch configuration, the trap reference puts trap24 at code 8 at -3.2 % (ss, -40 C, bcs passives), -1.8 % (ss, 85 C, bcs), -16.7 % (ff, -40 C, wcs) and +5.8 % (ff, 85 C, 1.08 V), with the target inside codes 1 to 14 except at ff with wcs. trap52 reads -8.5 %, no notch, -11.2 % and +13.7 %, and loses its notch above code 8 at the first and last of them. The reference starts at all four crossings (ref_op_dev_mv 0.0004 to 0.0005).

## Cause

The locked corners pair the MOS corner with the passives: at ss the rppd is 10 % high and cap_cmim 10 % high, at ff both are 10 % low. f0 follows gm over C. A constant-gm current holds gm at about 1/R, so f0 goes as 1/(R C), and R and C push the same way as the MOS corner. At ss_hot the mobility is low, the MOS is slow and R and C are high, so every law tried reads low. At ff_cold everything is fast and every law reads high.

The constant-gm current also follows 1/mobility, so it falls 38 % at ss_cold, where the inductors' short devices, with their weak mobility dependence, would need about 6 % more current than at tt. A fixed current is the better law for these inductors at the cold corners, but it is only fixed on the bench. The IREF node's only diode is the 0.13 um gain replica XM1R, whose offset alone (about 3.5 mV) moves any copy of it by 4 to 5 %, the cause of the 11 to 13 % sample in the first circuit. A bandgap current on the chip would follow 1/R as well.

To hold f0, the current would have to rise by about 1.4 times from tt to ss_hot and fall to 0.73 times at ff_cold (trap24, square-root tuning). That is gm in proportion to C, which a DC reference built from the kit's resistors cannot give, because every resistor's worst case goes with the slow MOS corner.

## Attempts

1. Long-channel constant-gm cell (L from 2 to 10 um, rppd). Current against tt: 1.01 / 0.61 / 0.94 at ss_hot / ss_cold / ff_cold. trap24 f0 -15.8 / -26.9 / +14.7 % (interpolated). The lengths in between gave the same cold drop, 0.61 to 0.65.
2. Short-channel constant-gm cell, a replica of xm4's density at 0.13 um, to hold the inductor's own gm. Current 0.80 / 0.76 / 1.21, trap24 f0 -24.5 / -16.7 / +28.7 % (interpolated). Holding xm4's gm at 1/R is the worst law here, because C follows R.
3. A resistor across xn1 to add a Vgs/R share (20, 40 and 80 kohm). The cell changed regime with the resistor and gave 0.85 / 1.40 / 1.18 at 20 kohm and 1.07 / 0.49 / 0.88 at 80 kohm, neither better. A series mix of rsil into the rppd (tc1 +3100 ppm/K) was worked by hand: it lifts ss_cold to about 0.68 and takes ss_hot down to about 0.89, no gain.

## Where it stands

The trap reference stays a long-channel constant-gm cell. It gives the best ff_cold figure and a mismatch of 0.31 % where a copy of IREF gave several percent, but it costs about 20 % of f0 at ss_cold against a fixed current. The spread left is the inductors' to take: a form whose f0 rests less on the corner of cap_cmim and rppd, or whose current need falls at cold, would move both notches into the code range. If a long-device diode for IREF is ever added to the gain bias, a half-and-half mix of IREF and the constant-gm current is the best law found here (trap24 about -15 to +11 %). Add it as two PMOS copies summed into each DAC reference.
