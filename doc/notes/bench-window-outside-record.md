# Kick and ramp figures fail on their own window

## Seen
The first kick and ramp runs ended with "window 1.3e-08 to 1.5e-08 s outside the record 1.30056e-08 to 1.5e-08 s" and gave no figure.

## Cause
The transients saved data from the start of the measurement window, and ngspice's first saved point falls one step after that time. The measurement refuses a window that starts before its record.

## Fix
Both benches now save from 0.5 ns (kick) and 5 ns (ramp) before the window.
