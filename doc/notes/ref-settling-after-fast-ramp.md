# Trap reference settles after the ramp window

## Seen

The whole-circuit ramp bench (benches/ramp.sp, 20 ns supply ramp, window 175 to 200 ns) with the trap reference and the new DAC in place:

| corner | ring_pp_mv | op_dev_mv | node |
|---|---|---|---|
| tt | 10.6 | 17.7 | trap52 xm6 gate, codes 0/0 |
| ss_cold | 240 | 69.4 | trap52 DAC switch gate, codes 15/15 |

Both rows held before (startup_state under 10 mV), so this is a regression of the locked startup_state row as the ramp bench stands. On benches/ref.sp the reference and DAC nodes need 0.52 us (tt), 0.94 us (ss_hot), 0.62 us (ss_cold) and 0.56 us (ff_cold) after a 20 ns ramp to come within 1 mV of the operating point (settle_us). The core nodes n1 and p settle last but one, then the DACs' vcb.

## Cause

Matching sets the gate area and the bias budget sets the current. The NMOS pair has 2520 um2 of gate on n1, each DAC 3500 um2 on its reference line, and the core runs 50 uA a branch. Charging those gates once takes 0.3 us at full current, before the loop's own settling, which is slow because the constant-gm loop gain is close to one. Cutting the pair's area by four would double its offset, and the chain would miss sigma(I)/I of 0.6 %.

## Attempts

1. PMOS mirror and outputs cut from 576 and 1152 um2 to 144 and 288 um2. IR24 at 200 ns went from 42 % to 10 % above its final value at tt, and from 139 % to 53 % at ss_cold.
2. Core current doubled to 50 uA a branch, outputs one to one (bias block at 0.4 mA, its budget), six-unit cascode bias in the DACs. IR24 at 200 ns was 2.6 % off at tt and 27 % at ss_cold.
3. Code inverters with their PMOS wells on vcb, then full-swing pull-downs, after the switch gates were found charging through body-biased PMOS. Whole-circuit op_dev_mv went from 407 mV to 101 mV and 69 mV at ss_cold, and from 37.5 mV to 17.7 mV at tt. A weaker start-up device (0.3 um by 2 um) removed the overshoot but took 1 us to rise.

## Where it stands

The reference needs about 1 us after a 20 ns ramp. The ramp bench's window must move to 1.5 us or later (the plan sizes the ramp's length from the slowest bias time constant) before startup_state holds again. Until then startup and startup_state read the reference settling, not a fault.
