# DAC steps of 3.4 % near code 0

## Seen
With a base of 16 units (40 uA) and 2.5 uA units, the trap testbench at tt (schematic) gave f0 steps of 3.4 % at the bottom of the code range. The range was −20 % / +14 %.

## Cause
f0 grows about as the square root of the current. The first step is therefore about half the relative current step u/base, which must stay under 4.9 % for a 2.4 % step.

## Fix
Use a base of 24 units. The unit was then cut to 2 uA (reference 25 units wide) to bring code 8 back to 2.44 and 5.25 GHz. The largest step is now 2.16 % and the range is −13.6 % / +9.9 %. The plan's ±17 % cannot be reached with a linear DAC and square-root tuning under the 2.4 % step limit.
