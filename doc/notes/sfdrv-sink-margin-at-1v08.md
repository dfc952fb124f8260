# sfdrv: little margin on the current sink at 1.08 V (open)

## What was seen

The stage bench (schematic) gives the follower's sink these margins above
vdsat and these OUT levels:

| corner | OUT | sink vds − vdsat | follower current |
|---|---|---|---|
| tt | 0.39 V | 195 mV | 2.49 mA |
| ss_hot | 0.27 V | 72 mV | 1.92 mA |
| ss_cold | 0.22 V | 48 mV | 1.86 mA |
| ff_cold | 0.52 V | 329 mV | 2.90 mA |

## Cause

Node D sits at VDD less 4 mA through the load (about 0.23 V drop), and the
follower's VGS with body effect is about 0.6 V at ss_cold. At 1.08 V this
leaves OUT near 0.2 V.

## What has not been tried

A wider sink (lower vdsat, more capacitance at OUT), a shorter load resistor,
or biasing the sink from VB1's replica instead of its own diode.
