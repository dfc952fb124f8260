# Notches collapse under strong signals

## Seen
In the three-tone transient (func bench, tt, schematic), the 5.25 GHz tone at −40 dBm was suppressed by −0.59 dB relative to the 4 GHz tone, and the 2.44 GHz tone by 12.7 dB. The ac bench gives 25.7 and 29.5 dB. The compress bench lost 2.0 dB of 4 GHz gain already at −29 dBm, and 2.8 dB at −23 dBm, with the trap ports swinging 196 mV (trap24) and 214 mV (trap52) at −23 dBm.

## Cause
At its notch a series trap steps the node voltage up at its port by about X0/R_D, 9.6 for trap52 and 3.3 for trap24. In band the step-up is 1/(1 − (f0/f)²), 1.59 and 1.38. Both active inductors are linear only to some tens of millivolts at the port (design review R2), so L and the loss change with the swing and the notch moves or fills.

## Fix
Not done in this cut. The inductor needs a linear range near 0.4 V peak, for example through a degenerated xm4 with more current. The compression row stays on the pending list with its figure.
