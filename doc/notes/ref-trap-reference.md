# Trap reference

The trap reference (ip/trapref.sp, instantiated as Xtrapref inside bias) gives the two DAC reference currents IR24 and IR52. It is a self-biased constant-gm cell: xn1 and xn2 (eight times wider) form the NMOS pair, the rppd xr sits in xn2's source, and the PMOS mirror xp1/xp2 forces equal currents of about 50 uA into both branches. Two PMOS copies of the core current, xo24 and xo52, feed the DACs. IREF no longer feeds the traps. It still sets VB1, VCAS and VBSF as before, and those nodes and their devices are unchanged.

The core current is set by the rppd and the NMOS pair, I = 2(1 - 1/sqrt(8))^2 / (beta1 R^2), so it does not follow IREF. An offset between xn1 and xn2 moves it by 2*dVth/(I*R), with I*R about 0.15 V, which is why the pair is long and large (280 um2 and 2240 um2 of gate).

## Start-up

The zero-current state is left through the start-up device xst. While the core is off, the weak PMOS xsu holds node su high, so xst pulls the mirror gate p down and current flows into xn1. Once xn1 conducts, xsd pulls su to ground and xst is off. The start-up devices carry no current in operation (xsu under 1 uA).

benches/ref.sp shows it in two ways at every corner: a .dc sweep of the supply from 0 V in 5 mV steps, and a 20 us supply ramp with steps of at most 20 ns, whose last microsecond is averaged and compared, node by node, with the operating point. The compared nodes are every node of the trap reference (n1, p, s, su), both reference outputs, each DAC's bias nodes (vcb, cbn, bs) and both DAC outputs.

| corner | IR24 at the operating point | IR24 after the slow ramp | IR24 at the end of .dc | supply at which .dc reaches 90 % | ref_op_dev_mv |
|---|---|---|---|---|---|
| tt | 49.59 uA | 49.59 uA | 49.59 uA | 0.94 V | 0.0005 |
| ss_hot | 51.38 uA | 51.38 uA | 51.38 uA | 1.01 V | 0.0004 |
| ss_cold | 30.98 uA | 30.98 uA | 30.98 uA | 0.845 V | 0.0004 |
| ff_cold | 43.90 uA | 43.90 uA | 43.90 uA | 0.905 V | 0.0005 |

IR52 equals IR24 to the printed digits at every corner.

### Planted fault

tests/faults/startup_device_open.patch moves xst's drain onto a net of its own. Applied to a copy of the tree, the slow ramp stays dead:

| corner | IR24 after the slow ramp | ref_op_dev_mv | IR24 at the end of .dc |
|---|---|---|---|
| ss_cold | -0.00002 uA | 1071 | 30.98 uA |
| ff_cold | 0.086 uA | 1309 | 43.90 uA |

Note that the .dc sweep starts the cell even with the fault, at the same supply as without it. ngspice leaves the zero-current solution on its own as the supply rises, so a .dc sweep cannot show this start-up. Use the slow ramp for it, and aim a [[fault]] entry at a figure of the slow ramp.

## Settling after a fast ramp

After a 20 ns supply ramp the reference and the DAC bias nodes need 0.52 us (tt), 0.94 us (ss_hot), 0.62 us (ss_cold) and 0.56 us (ff_cold) to come within 1 mV of the operating point (settle_us on benches/ref.sp). The whole-circuit ramp bench reads its window from 175 to 200 ns, so it now sees the reference still settling (see the note "Trap reference settles after the ramp window").

## Mismatch

30 fixed-seed samples at tt on benches/ref.sp (`signoff sim signoff/scratch_ref.toml ref --samples 30 --corner tt`), code 8:

| figure | mean | sigma/mean |
|---|---|---|
| IR24 | 49.45 uA | 0.31 % |
| IR52 | 49.44 uA | 0.33 % |
| trap24 DAC output | 71.52 uA | 0.44 % |
| trap52 DAC output | 71.40 uA | 0.43 % |
| DAC output over its own reference, either DAC | | 0.26 % |

The chain from the reference to each DAC output therefore holds sigma(I)/I under 0.6 %, which is about 0.22 % of f0 under square-root tuning. The inductors' own copies come on top of this.

## Headroom at ss_cold

Least vds - vdsat at ss_cold, 1.08 V, code 15 (benches/ref.sp):

| device | margin |
|---|---|
| xn1 | 245 mV |
| xn2 | 187 mV |
| xp1, xp2 | 450 mV, 461 mV |
| xo24, xo52 | 547 mV |

The DAC devices are listed in the note "Switched-cascode tuning DAC".

## Supply current

The bias block now draws about 400 uA at tt with IREF included: IREF 100 uA, the half-scale copy and follower reference 100 uA, the trap reference core 100 uA and its two outputs 100 uA.
