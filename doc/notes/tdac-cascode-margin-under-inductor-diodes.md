# DAC cascodes short of margin under the inductors' diodes

## Seen

benches/ref.sp loads each DAC with a copy of its active inductor's current diode xp0 (ai24: 6 um by 0.5 um, 3 fingers; ai52: 3 um by 0.26 um, 3 fingers). At ss_cold, 1.08 V, code 15, those diodes put IT at 0.361 V (trap24) and 0.326 V (trap52). The closed cascodes then keep 63 mV and 29 mV above vdsat against the 100 mV asked. Every other device of the DAC keeps at least 100 mV. At tt the cascodes keep -3 mV (IT 0.422 V) and at ss_hot -234 mV (IT 0.249 V, the diode's vsg is largest there).

## Cause

A cascoded DAC needs vdsat of the mirror and of the cascode plus 200 mV under IT. PSP's vdsat does not fall much under 0.09 V even in moderate inversion, so the DAC's own compliance is 0.397 V at ss_cold and 0.56 V at tt and ss_hot. The inductors' diodes are small and run at 14 to 29 uA per um at full code, so their vsg is 0.72 to 0.86 V.

## Attempts

1. Self-cascoded reference with the diode taken above the cascode. The long mirrors' vgs at tt is only 0.25 V, so the reference cascode sat in triode (-143 mV at tt).
2. An rppd lifting the cascode's drain above the mirror gate. Wired so that it carried no current, it did nothing, and the reference cascode stayed in triode.
3. A plain diode reference, switches that double as cascodes (no third device in the stack), and vcb set so the mirrors keep 100 mV at ss_cold. This is the present form, with the compliance above.

## Where it stands

The DAC keeps its devices 100 mV above vdsat only with IT at 0.40 V or more at ss_cold at full code. That needs the inductors' xp0 diodes widened so their vsg at 86 uA is 0.68 V or less at ss_cold, and about 0.64 V at tt. Current accuracy holds meanwhile because IT is a diode: at code 8 the two DACs, under their different diodes, differ by 0.1 % at tt and 0.9 % at ss_hot.
