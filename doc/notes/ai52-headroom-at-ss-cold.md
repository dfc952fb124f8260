# ai52 has no headroom at ss_cold

## Seen
On the trap testbench at ss_cold (1.08 V, −40 °C, schematic, code 8), xm4 of ai52 sits 45 mV below vdsat, and xm6, xm5 and xpa are within 10 to 25 mV of it. The trap's loss at f0 rises to 360 ohm (Q 2), so the 5.25 GHz notch is gone at that corner. ai24 keeps at least 80 mV there.

## Cause
The cascode gate is a diode plus an rppd drop above ground, fed by a PMOS copy that is already in triode at tt. At 1.08 V that feed starves, the gate falls, and xm4 enters triode. The dense 0.13 um devices chosen for a low port capacitance also need large gate voltages at −40 °C, which squeezes xm5 and xpa.

## Attempts
1. Cascode gate a fixed rppd drop below VDD, as in ai24, with xm4 and xm6 at 16 um, xm5 at 12 um and the mirror at 10 um. Every signal device kept at least 73 mV at ss_cold. The wider devices slowed the mirror, and the loss at f0 then moved by about 250 ohm for each micrometre of shunt length: at tt the trap read −5.6 ohm at its notch in the block bench with the shunt set for a 37 dB notch in the whole circuit, and the node real part went negative.
2. The same bias with a small rppd in the mirror diode's gate connection to cancel part of the mirror's lag. The loss still spread over about 300 ohm across tt, ss_cold, ss_hot and ff_cold for any one shunt.
3. The vdd-referred bias with moderate widening only (xm4 and xm6 at 12 to 14 um, mirror 8 to 10 um). xp4 dropped to 30 mV of margin at tt while ss_cold still had xm4 at 60 to 89 mV.

## Fix
Not done. The committed ai52 keeps its first-cut sizes, which meet every tt row. A form whose loss does not depend on a balance between two large terms is needed before the corners can close, and the item stays on the pending list.
