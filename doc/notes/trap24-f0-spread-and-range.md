# trap24 f0 spread and tuning range (open)

f0 of trap24 follows the square root of gm4 * gm5 / (C_X * C), and the DAC moves both gm values through the current in ai24. The DAC's steps meet their budget at every corner, but the spread before trim is far wider than the code range.

## Seen

Trap24 testbench, schematic, with the uncascoded ai24 that was tried (no cascode, triode shunt), f0 at code 8 against the 2.44 GHz target:

| corner, supply | bias block with a plain copy of IREF | constant-gm trap reference |
|---|---|---|
| tt, 1.2 V | 2.456 GHz (+0.7 %) | not run |
| tt, 1.08 / 1.32 V | 2.329 / 2.540 GHz | 2.455 / 2.594 GHz |
| ss_cold, 1.08 V | 2.323 GHz (-4.8 %) | 1.983 GHz (-18.7 %) |
| ss_hot, 1.08 V | 1.925 GHz (-21.1 %) | 2.207 GHz (-9.5 %) |
| ff_cold, 1.32 V | 3.058 GHz (+25.3 %) | 2.776 GHz (+13.8 %) |

At tt and 1.2 V the codes span -12.1 % to +10.2 % of the target, the largest step is 1.96 % and the least 1.19 %. Over every corner and supply end with either reference, the largest step is 2.09 % and f0 rises with every code. The target has a step to spare at both ends of the range only at tt (1.2 V and 1.08 V) and at ss_cold with 1.08 V on the plain copy of IREF.

## Cause

With the plain copy of IREF, IR24 rises about 12 % from 1.08 V to 1.32 V (the DAC's base current reads 49.4 and 55.7 uA at tt), and f0 follows by about 9 %. The constant-gm reference holds gm of its own long devices, while f0 rests on gm of xm4 (0.26 um) and of the PMOS xm5. Its current is about 1.8 times higher at ss_hot than at ss_cold, which pulls ss_hot up and ss_cold down, but xm5 and the cap corner are not held by it.

## Open

Scaling the range through ai24 (the mirror ratio of xp4 and xpa, or the replica's current) cannot close a spread of -19 to +14 %, because a binary DAC under square-root tuning covers about 22 % with steps under 2.4 %. The spread must come down first, through a reference that holds gm of the inductor's own device types or a form of ai24 whose f0 rests on a ratio of like devices.

## Mismatch

With 30 fixed-seed samples at tt and code 8 (`signoff sim signoff/tafnotch.toml trap24 --corner tt --samples 30 --at swing=0`), sigma(f0)/f0 is 3.26 % on the earlier bias block and tdac, where the DAC's base current alone varies by 5.95 %. With the constant-gm trap reference and its long-device tdac, it is 0.94 %, with 0.35 % in the base current. The rest comes from ai24's own short devices, mainly the output mirror xmd/xm7 (0.2 um), whose ratio enters f0 directly. The budget is 0.3 %.
