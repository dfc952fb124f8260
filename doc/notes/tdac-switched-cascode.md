# Switched-cascode tuning DAC

Each trap's DAC (ip/tdac.sp, one cell, two instances) sinks its current from the active inductor's current diode at IT. The reference current enters the diode xmr, 25 units wide. A base of 27 units (xbm) is always on, and 15 units (1, 2, 4 and 8, instances of tdac_unit) are steered. Every unit has a long mirror device (8 um by 6 um) and a switch pair whose gates swing between 0 and the cascode bias vcb, so the closed switch is the unit's cascode. An off unit dumps its current to vdd, so no node floats and the mirrors carry the same current at every code. The base has its own cascode xbc on vcb.

vcb comes from a six-unit copy, turned round by a PMOS mirror into the diode xcd, which runs at about fifty times the cascodes' current density. The code inverters are supplied from vcb. Every pull-down is driven at full swing, from the pin or from a vdd inverter, and the pull-up PMOS wells sit on vcb. With the wells on vdd the body effect left the pull-ups nearly off at ss_cold, and the switch gates took microseconds to charge after a supply ramp.

## Ratios

| item | units | current at tt |
|---|---|---|
| reference diode | 25 | 49.6 uA (IR24 or IR52) |
| base | 27 | 53.6 uA |
| unit | 1 | 1.98 uA |
| output at code 0 / 8 / 15 | 27 / 35 / 42 | 55.4 / 71.7 / 86.0 uA |

Code 8 gives the same 35 units over a 25-unit reference as the DAC before, so the traps' mirror ratios still apply. The base of 27 units keeps the first step of f0 under 2.4 %. With 25 units the first step read 2.44 % at ss_cold and 2.46 % at ff_cold on the trap bench fed from the trap reference. The output spans 1.556:1, 24.6 % in the square root of the current, or about +-12.7 % of f0 around code 7.

## f0 against code

Trap bench (benches/trap24.sp, which carries both traps) at code 0, 8 and 15, schematic. "plain copy" is the bench as it stands, 50 uA into each DAC at every corner. "trap reference" is a scratch copy of the bench in which the bias block feeds the DACs.

| corner | reference | trap24 f0, code 0 / 8 / 15 | largest step | trap52 f0, code 0 / 8 / 15 | largest step |
|---|---|---|---|---|---|
| tt | plain copy | 2.191 / 2.515 / 2.721 GHz | 2.09 % | 4.843 / 5.387 / 5.677 GHz | 1.68 % |
| tt | trap reference | 2.168 / 2.492 / 2.700 GHz | 2.10 % | 4.801 / 5.351 / 5.648 GHz | 1.71 % |
| ss_hot | plain copy | 1.888 / 2.106 / 2.224 GHz | 1.73 % | no notch above code 4 | |
| ss_hot | trap reference | 1.897 / 2.113 / 2.229 GHz | 1.71 % | no notch above code 4 | |
| ss_cold | plain copy | 2.150 / 2.435 / 2.599 GHz | 1.92 % | 4.294 / 4.737 / none GHz | |
| ss_cold | trap reference | 1.601 / 1.871 / 2.074 GHz | 2.26 % | 3.474 / 3.948 / 4.214 GHz | 2.08 % |
| ff_cold | plain copy | 2.485 / 2.873 / 3.129 GHz | 2.17 % | 5.477 / 6.279 / 6.874 GHz | 1.99 % |
| ff_cold | trap reference | 2.275 / 2.656 / 2.928 GHz | 2.27 % | 5.049 / 5.824 / 6.400 GHz | 2.10 % |

f0 rises with the code at every corner where a notch forms (least step 0.59 %), and every step stays under 2.4 %. Where the targets fall outside the code range, see the note "f0 spread over corners is not held by the reference".

## Headroom and output compliance

The DAC needs two saturated devices under IT. At ss_cold, 1.08 V, the mirrors keep 102 mV (xmu, xbm) and 198 mV (xmr), the bias devices 314 mV or more. The closed cascodes keep 63 mV under the trap24 inductor's diode and 29 mV under the trap52 diode, because those diodes put IT at 0.361 V and 0.326 V at code 15. The DAC itself keeps every device 100 mV above vdsat down to an output of 0.397 V at ss_cold (compliance_24_v on benches/ref.sp). See the note "DAC cascodes short of margin under the inductors' diodes".

## Mismatch

At code 8 the DAC output over its own reference varies by 0.26 % (sigma/mean, 30 samples at tt). With the trap reference the whole chain reads 0.44 % (trap24) and 0.43 % (trap52), see the note "Trap reference".
