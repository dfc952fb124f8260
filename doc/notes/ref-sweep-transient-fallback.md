# The reference bench's supply sweep fell back on a transient operating point

## Seen

`signoff run` noted on the ref bench that an operating point converged only through ngspice's transient fallback. Run corner by corner (`signoff sim signoff/tafnotch.toml ref --corner CORNER --samples 0`), the note came from ss_cold alone, and from one analysis: the .dc sweep of the supply from 0 V. Every `op` of the bench converged on its own or by gmin stepping, and the transient runs needed no fallback. The whole-circuit benches ac, sp, noise, stab and power at tt showed no fallback either.

At the 10 mV point of the sweep, Newton failed, then dynamic gmin stepping, true gmin stepping and source stepping, and ngspice ran its transient operating point. That run evaluates vdd from its PWL and returned the on-state at the full 1.08 V supply, so the sweep's 10 mV row read IR24 = 32.17 uA and vcb = 0.83 V, where its neighbours read about 2e-8 uA and 9 to 39 mV.

## Cause

At a supply of a few tens of millivolts every device is off, and the DAC and core nodes are held by leakage alone. Newton cannot always settle such nodes to ngspice's 1 uV vntol at the project's reltol of 1e-4, and which supply points fail is decided by roundoff: single operating points at ss_cold failed at 10 mV and 20 mV and converged at 5, 7.5, 15 and 30 mV, and a 1 Tohm resistor added to any one node (even a code pin held by 1 kohm) let 10 mV converge. A larger gmin (1e-11), more iterations, KLU and a code pin tied to the supply did not remove the failure. vntol of 10 uV or reltol of 1e-3 did. The trap reference's start-up path takes no part in it: the core is off at these supplies, and the failure stayed with the trap reference taken out of the deck.

## Fix

The bench sets vntol to 10 uV for the .dc sweep alone and restores 1 uV before the ramps. With that, the sweep at 1, 2, 3 and 5 mV steps needed no fallback at any of the four corners. The tolerance is reltol times the node voltage plus vntol, so 10 uV dominates only on nodes below 0.1 V. dc_op_dev_mv moved in its fifth digit:

| corner | ir24_ua | dc_ir24_ua | dc_on_vdd_v | dc_op_dev_mv before | dc_op_dev_mv after | ref_op_dev_mv | settle_us |
|---|---|---|---|---|---|---|---|
| tt | 51.545 | 51.545 | 0.95 | 0.0017529 | 0.0017527 | 0.0005 | 0.532 |
| ss_hot | 52.818 | 52.818 | 1.01 | 0.00048492 | 0.00048495 | 0.0005 | 0.860 |
| ss_cold | 32.168 | 32.168 | 0.85 | 0.0065620 | 0.0065619 | 0.0004 | 0.596 |
| ff_cold | 45.611 | 45.611 | 0.905 | 0.0011544 | 0.0011543 | 0.0005 | 0.538 |

Every other figure of the bench is unchanged to the printed digits, as are the schematic run with device margins at tt (vmargin_min_mv 41.23) and the planted start-up fault on the slow ramp (ref_op_dev_mv 1071.53 mV at ss_cold and 1309.51 mV at ff_cold, before and after). No .nodeset was given, so nothing in the bench holds the dead cell on.

The 30-sample mismatch run at tt (`signoff sim signoff/tafnotch.toml ref --corner tt --samples 30`) took no transient operating point in any sample, and ref_chain_24 and ref_chain_52 still read 0.00400 and 0.00528.
