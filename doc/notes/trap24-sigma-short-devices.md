# trap24 f0 mismatch rests on the short signal devices

## Seen

The plan allows σ(f0)/f0 ≤ 0.3 % at a fixed code. The trap24 block bench gives 1.13 % at code 8 over 30 fixed-seed samples at tt (schematic, `signoff sim signoff/tafnotch.toml trap24 --corner tt --samples 30`). The trap reference and DAC chain alone are within their own budget (ref_chain_24, 0.47 % of current).

## Cause

Two runs with the kit's per-instance switch `mm_ok=0` on a group of ai24's devices split the spread, 30 samples each at tt:

| devices without mismatch | σ(f0)/f0 |
|---|---|
| none | 1.13 % |
| xm4, xm6, xm5, xmd, xm7 (the signal path) | 0.59 % |
| every MOS of ai24 | 0.26 % |

So the signal path gives about 0.96 %, the PMOS copies and bias devices of ai24 about 0.53 %, and the reference, the DAC and the passives about 0.26 %. The kit's mismatch model varies each device's length by a fixed 2 nm whatever its area, besides the area-scaled threshold term. At l = 0.13 um that alone moves a device's gm at a fixed current by about 0.8 %, and a wider device does not average it out.

## Attempts

1. The output mirror xmd/xm7 widened and lengthened from 8u/0.13u to 16u/0.26u (four times the area, half the length spread). σ(f0)/f0 read 1.14 %, no better: the mirror's ratio is not the main term.
2. xm4 and xm5 at l = 0.26 um with twice the width, the same W/L. σ(f0)/f0 fell to 0.82 %, but the larger gates on the port and on g5 pulled f0 at code 8 from 2.44 to 1.52 GHz and the loss at f0 went negative (−12 to −33 ohm over the samples).
3. The whole inductor without MOS mismatch is the bound of what sizing inside the present form can reach: 0.26 %, just inside the budget, with every device of the loop ideal.

## Where it stands

Not met. The f0 of this form rests on the gm of minimum-length devices at RF, and the budget needs them about three times longer, which the loop's self-resonance does not allow (see the note on ai52's self-resonance). The row trap24_sigma stays on the pending list with 1.01 % (signoff run, schematic). A form whose f0 is set by long DC copies and a passive ratio is what the plan's mismatch budget asks for.
