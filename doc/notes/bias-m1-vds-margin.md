# bias: M1 left with 18 mV above vdsat

## What was seen

In the first cut of the bias mirror, the cascode gate sat 0.25 V above VB1
(100 µA through a 9 µm rppd). The stage bench at tt (schematic) reported M1
with vds − vdsat = 18 mV, so the gain transistor sat at the edge of
saturation.

## Cause

The M1 drain follows VCAS − VGS(M2). PSP gives a vdsat of about 0.15 V at the
gain pair's current density (25 µA/µm), higher than the square-law figure used
to size the resistor.

## Fix

The replica's resistor was lengthened to 13 µm, so VCAS sits about 0.35 V above
VB1. The stage bench (schematic) now reports an M1 margin of 104 mV at tt,
114 mV at ss_hot, 146 mV at ss_cold and 97 mV at ff_cold. The replica M1 was
narrowed to 9.5 µm at the same time to bring the gain pair back to 4.0 mA.
