* tafnotch trap port capacitance for the mid-code case
* Each value moves its notch down by about half a DAC step at tt, so the
* nearest code leaves the largest residual offset.
.param cmid24=4.8f cmid52=0.8f
