# Cascoded active inductor puts xm4 in triode

## Seen
The first gain-boosted ai24 had the cascode xm6 between xm4 and X, and X fed xm5's gate directly. On the scratch trap testbench (tt, schematic) xm4 had vds = 0.10 V against a vdss of 0.23 V. The inductor read 37 nH at 1.5 GHz with a Q of 11.

## Cause
X sits at VDD − VSG5, about 0.57 V at 1.2 V. That must hold xm4's and xm6's saturation voltages, each about 0.2 V at this density, plus margin. At 1.08 V there is no room at all.

## Fix
R_F between X and xm5's gate now carries a level-shift current from a small NMOS sink (xms), so X sits 0.17 V (ai24) or 0.3 V (ai52) above the gate. A cap_cmim across R_F carries the signal. The cascode gate comes from a diode plus an rppd drop. Widening the PMOS mirrors lowered their vdsat. In ai24 the cascode gate was then moved to a fixed rppd drop below VDD, and xm6 widened to 20 um, so that xm6 and its load track the supply together. On the trap testbench ai24 keeps at least 123 mV at tt and 80 mV at ss_cold. ai52 keeps 83 mV at tt but not its margin at ss_cold (see the note "ai52 has no headroom at ss_cold").
