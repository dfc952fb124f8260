# Switched-cascode tuning DAC

Each trap's DAC (ip/tdac.sp, one cell, two instances) sinks its current from the active inductor's current diode at IT. The reference current enters the diode xmr, 26 units wide. A base of 27 units (xbm) is always on, and 15 units (1, 2, 4 and 8, instances of tdac_unit) are steered. Every unit has a long mirror device (8 um by 6 um) and a switch pair whose gates swing between 0 and the cascode bias vcb, so the closed switch is the unit's cascode. An off unit dumps its current to vdd, so no node floats and the mirrors carry the same current at every code. The base has its own cascode xbc on vcb.

The devices on the output are as narrow as the earlier DAC's switches, and an rppd with a cap_cmim keeps the loading of IT that the inductors' loss was set with (see the note "DAC output loading sets the trap loss").

vcb comes from a six-unit copy, turned round by a PMOS mirror into a stack of a cascode replica (xcd) on a wide long diode (xce), whose vgs sets the cascodes' source. The code inverters are supplied from vcb. Every pull-down is driven at full swing, from the pin or from a vdd inverter, and the pull-up PMOS wells sit on vcb. With the wells on vdd the body effect left the pull-ups nearly off at ss_cold, and the switch gates took microseconds to charge after a supply ramp.

## Ratios

| item | units | current at tt |
|---|---|---|
| reference diode | 26 | 51.5 uA (IR24 or IR52) |
| base | 27 | 52.2 uA |
| unit | 1 | 1.91 uA |
| output at code 0 / 8 / 15 | 27 / 35 / 42 | 52.2 / 67.5 / 80.8 uA |

Code 8 gives 67.5 uA, the current the earlier DAC gave with 50 uA in, so the traps' mirror ratios and f0 at code 8 stay where they were on the trap bench. The base of 27 units keeps the first step of f0 under 2.4 %. With 25 units the first step read 2.44 % at ss_cold and 2.46 % at ff_cold on the trap bench fed from the trap reference. The output spans 1.55:1, 24.4 % in the square root of the current, or about +-12 % of f0 around code 7.

## f0 against code

Trap bench (benches/trap24.sp, which carries both traps) at code 0, 8 and 15, schematic. "plain copy" is the bench as it stands, 50 uA into each DAC at every corner. "trap reference" is a scratch copy of the bench in which the bias block feeds the DACs.

| corner | reference | trap24 f0, code 0 / 8 / 15 | largest step | code 8 against 2.44 GHz, target within codes 1 to 14 | trap52 f0, code 0 / 8 / 15 | largest step | code 8 against 5.25 GHz, target within codes 1 to 14 |
|---|---|---|---|---|---|---|---|
| tt | plain copy | 2.081 / 2.403 / 2.621 GHz | 2.14 % | -1.5 %, yes | 4.638 / 5.205 / 5.542 GHz | 1.78 % | -0.9 %, yes |
| tt | trap reference | 2.096 / 2.418 / 2.635 GHz | 2.13 % | -0.9 %, yes | 4.665 / 5.229 / 5.561 GHz | 1.76 % | -0.4 %, yes |
| ss_hot | plain copy | 1.807 / 2.046 / 2.189 GHz | 1.91 % | -16.2 %, no | 3.807 / none / none GHz (no notch above code 6) | 2.88 % | none, no |
| ss_hot | trap reference | 1.844 / 2.079 / 2.215 GHz | 1.86 % | -14.8 %, no | 3.861 / none / none GHz (no notch above code 5) | 3.50 % | none, no |
| ss_cold | plain copy | 2.105 / 2.390 / 2.565 GHz | 1.93 % | -2.0 %, yes | 4.250 / 4.636 / none GHz (no notch above code 10) | 3.58 % | -11.7 %, no |
| ss_cold | trap reference | 1.613 / 1.881 / 2.082 GHz | 2.23 % | -22.9 %, no | 3.501 / 3.964 / 4.226 GHz | 2.00 % | -24.5 %, no |
| ff_cold | plain copy | 2.393 / 2.776 / 3.040 GHz | 2.20 % | +13.8 %, no | 5.284 / 6.062 / 6.642 GHz | 2.01 % | +15.5 %, no |
| ff_cold | trap reference | 2.233 / 2.607 / 2.878 GHz | 2.26 % | +6.9 %, yes | 4.958 / 5.715 / 6.279 GHz | 2.09 % | +8.9 %, yes |

f0 rises with the code at every corner where a notch forms. Every step stays under 2.4 % except in trap52 at ss_hot (and at ss_cold with the plain copy), in the last codes before its notch disappears, where ai52 runs out of headroom (see the note "ai52 has no headroom at ss_cold"). Where the targets fall outside the code range, see the note "f0 spread over corners is not held by the reference".

## Headroom and output compliance

The DAC needs two saturated devices under IT. At ss_cold, 1.08 V, code 15 (benches/ref.sp):

| device | margin |
|---|---|
| xmr | 198 mV |
| xbm | 120 mV |
| unit mirrors xmu | 104 mV |
| xce, xcq | 162 mV, 140 mV |
| xcm, xcp, xcd | 339 mV or more |
| closed cascodes, trap24 DAC | 21 mV |
| closed cascodes, trap52 DAC | -12 mV |

The cascodes miss because the inductors' diodes put IT at 0.360 V (trap24) and 0.325 V (trap52) at code 15. The DAC itself keeps every device 100 mV above vdsat down to an output of 0.425 V at ss_cold (compliance_24_v on benches/ref.sp). See the note "DAC cascodes short of margin under the inductors' diodes". At tt the unit mirrors keep 41 mV.

## Mismatch

At code 8 the DAC output over its own reference varies by 0.43 % in the trap24 DAC and 0.37 % in the trap52 DAC (sigma/mean, 30 samples at tt). With the trap reference the whole chain reads 0.47 % (trap24) and 0.49 % (trap52), see the note "Trap reference".
