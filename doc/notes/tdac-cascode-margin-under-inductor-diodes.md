# DAC cascodes short of margin under the inductors' diodes

## Seen

benches/ref.sp loads each DAC with a copy of its active inductor's current diode xp0 (ai24: 6 um by 0.5 um, 3 fingers; ai52: 3 um by 0.26 um, 3 fingers). At ss_cold, 1.08 V, code 15, those diodes put IT at 0.360 V (trap24) and 0.325 V (trap52). The closed cascodes then keep 21 mV and -12 mV above vdsat against the 100 mV asked. Every other device of the DAC keeps at least 100 mV. At ss_hot IT falls to 0.260 V and 0.234 V, where the diodes' vsg is largest.

## Cause

A cascoded DAC needs vdsat of the mirror and of the cascode plus 200 mV under IT. PSP's vdsat does not fall much under 0.09 V even in moderate inversion, and the cascodes are kept narrow (see the note "DAC output loading sets the trap loss"), so the DAC's own compliance is 0.425 V at ss_cold, 0.43 V at tt and 0.42 V at ss_hot. The inductors' diodes are small and run at 14 to 29 uA per um at full code, so their vsg is 0.72 to 0.85 V.

## Attempts

1. Self-cascoded reference with the diode taken above the cascode. The long mirrors' vgs at tt is only 0.25 V, so the reference cascode sat in triode (-143 mV at tt).
2. An rppd lifting the cascode's drain above the mirror gate. Wired so that it carried no current, it did nothing, and the reference cascode stayed in triode.
3. A plain diode reference, switches that double as cascodes (no third device in the stack), and vcb set so the mirrors keep 100 mV at ss_cold. With cascodes 4 um by 1 um this reached a compliance of 0.397 V, but it loaded IT (see the note above). The present form has narrow cascodes and a compliance of 0.425 V.

## Where it stands

The DAC keeps its devices 100 mV above vdsat only with IT at 0.43 V or more at full code, at every corner. That needs the inductors' xp0 diodes widened so their vsg at full code is 0.65 V or less at ss_cold and ss_hot. Current accuracy holds meanwhile because IT is a diode: at code 8 the two DACs, under their different diodes, differ by 0.1 % at tt and 0.3 % at ss_hot.
