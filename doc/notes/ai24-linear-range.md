# ai24 linear range (open)

The budget asks that f0 stays within 1 % at 0.15 V peak on the port at f0, and L within 5 % at 0.25 V peak at 4 GHz. ai24 is linear to about 10 mV.

## Seen

Trap24 testbench, swing runs on the inductor copy at code 8, tt, schematic:

| ai24 form | f0 shift, 75 mV | f0 shift, 150 mV | Re Z at 150 mV | L at 4 GHz, 20 mV | L change, 125 mV |
|---|---|---|---|---|---|
| cascode, rppd shunt (first cut) | -13.0 % | -32.0 % | 311 ohm | 29.0 nH | +98 % |
| cascode, triode shunt 4.5 um | -11.7 % | -28.1 % | 348 ohm | 36.7 nH | +66 % |
| no cascode, triode shunt 3.3 um (tried, not kept) | -15.2 % | -35.1 % | 446 ohm | 43.2 nH | +92 % |

At 250 mV and 4 GHz the Fourier sum no longer gives an inductance (the reactance changes sign), so that case fails outright. Halving the step from 4 ps to 2 ps moves the 150 mV shift by 0.23 % of f0 and its loss by 0.4 ohm. Doubling the settling to 20 ns moves them by 0.001 % and 0.07 ohm. The 20 mV case agrees with the sweep within 0.5 % of f0 and 1.1 ohm.

The small-signal inductance at 4 GHz reads 43 nH against 17 nH at f0 because the port capacitance (69 fF) resonates with L near 4.7 GHz.

## Cause

The port current of an inductor with X0 = 265 ohm is 0.57 mA peak at 0.15 V. The output mirror carries about 0.25 mA DC (xm7 at code 8), so it clips on every cycle. The port also drives xm4's gate directly, whose overdrive is near 0.15 V, and the swing at X is the port swing divided by gm5 * X0 (about 1.2 here), so xm5 sees as much swing as xm4. A series trap at its notch steps node D's swing up by X0/R_D at the port, so the trap's own loss and f0 both collapse under a -40 dBm blocker.

## What it takes

Class-A operation at 0.15 V needs about twice the peak current in the output branch, near 1.2 mA in xm7 and xpa, and a degenerated xm4 (for example a source rppd with gm4 * R_S near 2) for the gate swing. The same X0 with four times the current in two branches doubles trap24's supply current, beyond its share of the 2.6 mA both traps and DACs are given. A larger X0 (the plan's 0.535 of X0_52, about 380 ohm with trap52's present 767 ohm) lowers the port current to 0.39 mA peak but raises the port capacitance's share of L, which is already the limit at 69 fF. None of this is built. The trap24 block cannot meet the linear-range budget without more current, which would come out of the follower's 2.5 mA.
