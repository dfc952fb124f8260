# Trap reference

The trap reference (ip/trapref.sp, instantiated as Xtrapref inside bias) gives the two DAC reference currents IR24 and IR52. It is a self-biased constant-gm cell: xn1 and xn2 (eight times wider) form the NMOS pair, the rppd xr sits in xn2's source, and the PMOS mirror xp1/xp2 forces equal currents of about 50 uA into both branches. The PMOS copies xo24 and xo52 give one core current to each DAC. IREF no longer feeds the traps. It still sets VB1, VCAS and VBSF as before, and those nodes and their devices are unchanged.

The core current is set by the rppd and the NMOS pair, I = 2(1 - 1/sqrt(8))^2 / (beta1 R^2), so it does not follow IREF. An offset between xn1 and xn2 moves it by 2*dVth/(I*R), with I*R about 0.15 V, which is why the pair is long and large (280 um2 and 2240 um2 of gate). How its current, and so f0, moves over the corners is in the note "f0 spread over corners is not held by the reference".

## Start-up

The start-up device xst takes the cell out of its zero-current state. While the core is off, the weak PMOS xsu holds node su high, so xst pulls the mirror gate p down and current flows into xn1. Once xn1 conducts, xsd pulls su to ground and xst is off. The start-up devices carry no current in operation (xsu under 1 uA).

benches/ref.sp shows the start-up in two ways at every corner: a .dc sweep of the supply from 0 V in 5 mV steps, and a 20 us supply ramp with steps of at most 20 ns, whose last microsecond is averaged and compared, node by node, with the operating point. The compared nodes are every node of the trap reference (n1, p, s, su), both reference outputs, each DAC's bias nodes (vcb, cbn, cdm, bs) and both DAC outputs. ref_op_dev_mv is the largest difference.

The sweep runs at a vntol of 10 uV, because at a few millivolts of supply the leakage-held nodes can miss the 1 uV default and ngspice then takes a transient operating point (note "The reference bench's supply sweep fell back on a transient operating point").

| corner | IR24 at the operating point | IR24 after the slow ramp | IR24 at the end of .dc | supply at which .dc reaches 90 % | ref_op_dev_mv |
|---|---|---|---|---|---|
| tt | 51.54 uA | 51.54 uA | 51.55 uA | 0.95 V | 0.0005 |
| ss_hot | 52.82 uA | 52.82 uA | 52.82 uA | 1.01 V | 0.0005 |
| ss_cold | 32.17 uA | 32.17 uA | 32.17 uA | 0.85 V | 0.0005 |
| ff_cold | 45.61 uA | 45.61 uA | 45.61 uA | 0.905 V | 0.0005 |

IR52 equals IR24 to the printed digits at every corner. The reference also starts at the crossings (ss at -40 and 85 C with bcs passives, ff at -40 C with wcs passives, ff at 85 C and 1.08 V), with ref_op_dev_mv of 0.0004 to 0.0005 and IR24 of 43.0, 62.1, 34.2 and 71.8 uA.

### Planted fault

tests/faults/startup_device_open.patch moves xst's drain onto a net of its own. Applied to a copy of the tree, the slow ramp stays dead:

| corner | IR24 after the slow ramp | ref_op_dev_mv | IR24 at the end of .dc |
|---|---|---|---|
| ss_cold | -0.00001 uA | 1072 | 32.17 uA |
| ff_cold | 0.086 uA | 1310 | 45.61 uA |

Note that the .dc sweep starts the cell even with the fault, at the same supply as without it. ngspice leaves the zero-current solution on its own as the supply rises, so a .dc sweep cannot show this start-up. Use the slow ramp for it, and aim a [[fault]] entry at a figure of the slow ramp.

## Settling after a fast ramp

After a 20 ns supply ramp the reference and the DAC nodes need 0.53 us (tt), 0.86 us (ss_hot), 0.60 us (ss_cold) and 0.54 us (ff_cold) to come within 1 mV of the operating point (settle_us on benches/ref.sp). The whole-circuit ramp bench reads its window from 175 to 200 ns, so it now sees the reference still settling (see the note "Trap reference settles after the ramp window").

## Mismatch

30 fixed-seed samples at tt on benches/ref.sp (`signoff sim signoff/scratch_ref.toml ref --samples 30 --corner tt`), code 8:

| figure | mean | sigma/mean |
|---|---|---|
| IR24 | 51.40 uA | 0.31 % |
| IR52 | 51.40 uA | 0.33 % |
| trap24 DAC output | 67.23 uA | 0.47 % |
| trap52 DAC output | 67.17 uA | 0.49 % |

Under square-root tuning this is about half as much in f0. The inductors' own current copies come on top of it. On the whole-circuit ac bench at tt (10 samples, codes 8/8) the worst rej_2g44 now reads 19.2 dB and the worst rej_5g25 9.1 dB, where the first circuit read 8.2 dB and -1.6 dB. What is left of the spread comes from inside the inductors.

## Headroom at ss_cold

vds - vdsat at ss_cold, 1.08 V, code 15 (benches/ref.sp):

| device | margin |
|---|---|
| xn1 | 246 mV |
| xn2 | 180 mV |
| xp1, xp2 | 444 mV, 463 mV |
| xo24, xo52 | 544 mV |

The DAC devices are listed in the note "Switched-cascode tuning DAC".

## Supply current

The bias block draws about 405 uA at tt with IREF included: IREF 100 uA, the half-scale copy and the follower reference 100 uA, the trap reference core 103 uA and its two outputs 103 uA.
