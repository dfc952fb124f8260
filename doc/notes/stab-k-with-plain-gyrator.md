# Rollett K below 1 with the plain gyrator

## Seen
With the plain gyrator inductors, the stab bench at tt (schematic) gave k_min = −0.56 at codes 15 (trap24) and 14 (trap52).

## Cause
Not isolated. The run came just before the inductors were rebuilt as gain-boosted cascodes, and the frequency of the minimum was not recorded.

## Fix
With the gain-boosted inductors the same bench gives k_min = 3.44 at tt (codes 15 and 9). At ff_cold K is −2.1, because the traps oscillate there (see the pending list). The stability row holds the circuit to this at every corner.
