# stage bench: `sp` refuses a single port

## What was seen

With one port (portnum 1, z0 50) at RFIN, the stage bench stopped with
"Only one RF Port is found, we need at least two!".

## Cause

ngspice's `sp` analysis requires at least two ports, even when you only need
S11.

## Fix

Port 2 drives a lone 50 Ω resistor that is connected to nothing else, so the
stage under test is unchanged and S_1_1 is the stage's own reflection. Do not
move port 2 onto OUT without giving it OUT's DC level, or it will pull current
through the follower.
