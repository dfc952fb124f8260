# DAC output loading sets the trap loss

## Seen

With the first switched-cascode DAC (cascodes 4 um by 1 um, base cascode 108 um by 1 um, 168 um of drain on iout), the trap bench at tt, code 8, read a trap52 loss at f0 of -5.5 ohm (Q -137), where the earlier DAC gave +12.8 ohm (Q 60). trap24 fell from 5.5 to 3.6 ohm.

The earlier DAC was then run on the same bench with 170 fF added from its output to ground. trap52 read -29 ohm at f0 and trap24 0.19 ohm. With narrow cascodes instead (21 fF on iout in all) the loss went the other way, to 6.9 and 27.6 ohm (Q 39 and 28), and the whole-circuit ac bench at tt read 7.5 dB on rej_wlan52 where the earlier DAC gave 12.6 dB (scratch copies of benches/trap24.sp and the ac bench, tt, schematic).

## Cause

The DAC output is the active inductor's mirror gate IT, which sets the currents of xp4 and xpa. The admittance there changes the phase of those mirrored currents at f0, and so the trap's loss. The inductors' loss is the difference of two terms (see the note "Gain-boosted inductor has negative loss"), so a small change in one of them moves it a long way. The earlier DAC showed 57 fF and 82 to 251 uS (2.4 to 5.2 GHz) at its output, because its switches ran in triode with the cascode node behind them.

## Fix

The cascodes on iout are as narrow as the earlier DAC's switches (0.5 um by 0.13 um a unit, 13.5 um by 0.13 um for the base), and an rppd of about 80 ohm in series with a 37 fF cap_cmim restores the earlier loading: 62 fF and 133 to 292 uS. The trap bench fed from the trap reference then reads, at tt and code 8, 5.4 ohm (Q 50) for trap24 and 12.5 ohm (Q 61) for trap52, with f0 at 2.418 and 5.229 GHz, against 5.5 ohm (Q 49), 12.8 ohm (Q 60), 2.411 and 5.209 GHz with the earlier DAC.

The short cascodes have a higher threshold than the long mirrors, so their bias vcb comes from a stack of a cascode replica on a wide long diode. The price is output compliance: the DAC keeps every device 100 mV above vdsat down to an output of 0.425 V at ss_cold, where the wide cascodes reached 0.397 V.

Treat the loading on IT as part of the inductor. When an inductor is retuned, set its loss with the DAC in place, and drop or resize xrt and xct in ip/tdac.sp only together with a check of the trap bench's loss at f0 at every corner.
