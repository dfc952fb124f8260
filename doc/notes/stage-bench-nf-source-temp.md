# Stage bench NF took the source at 317 K

## Seen
The stage testbench gave its source resistor temp=16.85 to hold it at 290 K and read NF as inoise²/(4kT0·50).

## Cause
ngspice 45 evaluates an R instance given temp=T at T + TNOM, so the source was at 317 K. The NF it read was therefore too high, by up to 0.39 dB (10 log 317/290).

## Fix
The source resistor is noiseless (noisy=0) and the bench adds the 290 K source noise, NF = 1 + inoise²/(4kT0·50), as the noise bench does. The stage testbench at tt reads 2.01 dB at 4 GHz, and the noise bench without the traps 2.03 dB.
