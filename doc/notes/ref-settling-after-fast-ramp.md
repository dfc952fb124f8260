# Trap reference settles after the ramp window

## Seen

The whole-circuit ramp bench (benches/ramp.sp, 20 ns supply ramp, window 175 to 200 ns) with the trap reference and the new DAC in place (scratch configuration, schematic):

| corner | ring_pp_mv | op_dev_mv | node |
|---|---|---|---|
| tt | 14.4 | 15.7 | xtrapref xp1 gate (ring: trap52 DAC unit cascode node) |
| ss_cold | 813 | 111 | trap24 and trap52 inductors' xcf (IT still falling by 0.3 V in the window) |

Both startup_state figures held before (0.28 mV ring at tt, 0.39 mV at ss_cold), so this is a regression of the locked startup and startup_state rows as the ramp bench stands. The nodes move monotonically in the window (two or three zero crossings of the detrended trace), so this is settling, not ringing. On benches/ref.sp the reference and DAC nodes need 0.53 us (tt), 0.86 us (ss_hot), 0.60 us (ss_cold) and 0.54 us (ff_cold) after a 20 ns ramp to come within 1 mV of the operating point (settle_us). The core nodes n1 and p are the last of the reference to settle, and the DAC outputs follow them.

## Cause

Matching sets the gate area and the bias budget sets the current. The NMOS pair has 2520 um2 of gate on n1, each DAC 3500 um2 on its reference line, and the core runs 50 uA a branch. Charging those gates once takes 0.3 us at full current, before the loop's own settling, which is slow because the constant-gm loop gain is close to one. Cutting the pair's area by four would double its offset, and the chain would miss sigma(I)/I of 0.6 %.

## Attempts

1. PMOS mirror and outputs cut from 576 and 1152 um2 to 144 and 288 um2. IR24 at 200 ns went from 42 % to 10 % above its final value at tt, and from 139 % to 53 % at ss_cold.
2. Core current doubled to 50 uA a branch, outputs one to one (bias block at 0.4 mA, its budget), six-unit cascode bias in the DACs. IR24 at 200 ns was 2.6 % off at tt and 27 % at ss_cold.
3. Code inverters with their PMOS wells on vcb, then full-swing pull-downs, after the switch gates were found charging through body-biased PMOS. Whole-circuit op_dev_mv went from 407 mV to 101 mV and 69 mV at ss_cold, and from 37.5 mV to 17.7 mV at tt, with the wide cascodes of that cut. A 0.6 pF cap_cmim on vcb made ss_cold far worse (692 mV) and was dropped. A weaker start-up device (0.3 um by 2 um) removed the overshoot but took 1 us to rise. The final cut, with narrow cascodes and the restored output loading, reads the figures above.

## Where it stands

The reference needs about 1 us after a 20 ns ramp. The ramp bench's window must move to 1.5 us or later (the plan sizes the ramp's length from the slowest bias time constant) before startup_state holds again. Until then startup and startup_state read the reference settling, not a fault.
