# coil_q10: `pi` is not defined in netlist expressions

## What was seen

The first rewrite of the coil model wrote its series resistance as
`{2*pi*4e9*l/10}`. Every deck that used the coil stopped with
"Undefined parameter [pi]" and a fatal error. The error came from the stage
bench at tt before any analysis started.

## Cause

ngspice runs here without a compatibility mode, and in that mode `pi` is
known only inside `.control` expressions, not in `.param` or instance
expressions.

## Fix

The coil writes 2π as the number 6.283185307. If you add an expression to a
cell, give constants as numbers.
