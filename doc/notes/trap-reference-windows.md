# Trap reference: the current each corner needs

The reach budget of the plan asks for each trap's target between codes 1 and 14 at every corner and crossing. Before the reference law is redesigned, its budget was measured with ideal parts on the real neighbours: both traps as drawn (ai24, ai52 and tdac extracted, capacitance only) hang on node D, and each DAC takes an ideal reference current in place of the trap reference, swept from 25 to 90 uA (`benches/trap_ref_window.sp`). Run: `signoff sim sweep/crossings.toml trap_ref_window --corner tt,ss_hot,ss_cold,ff_cold,x_ss_cold_bcs,x_ss_hot_bcs,x_ff_hot_low,x_ff_cold_wcs,x_ff_hot_wcs --samples 0`, written up by `python3 -m sweep.ref_window doc/ref_window.md build/sweep-refwindow` (now part of `make sweep`). The record doc/ref_window.md lists every corner; the figures below are from it.

## The windows

A window is the range of reference current at which code 1 sits at or below the target and code 14 at or above it, with the trap caps as built.

| corner | trap24 window | trap reference as built | trap52 window |
|---|---|---|---|
| tt | 44.0 to 64.0 uA | 51.2 uA, +7.6 % inside | 43.0 to 62.0 uA |
| ss_hot | 71.5 to at least 90 uA | 51.1 uA, 9.8 % short | no notch at any current |
| ss_cold | 44.0 to 64.0 uA | 32.0 uA, 18.1 % short | no notch at any current |
| ff_cold | 35.0 to 50.5 uA | 45.5 uA, +7.4 % inside | 35 to 48.5 uA |
| x_ff_hot_wcs | 59.5 to at least 80 uA | 54.6 uA, 4.2 % short | 48 to at least 50 uA |
| x_ss_hot_bcs | 55.0 to 79.5 uA | 58.0 uA, +2.1 % inside | no notch |

"Short" is how far the target lies outside codes 1 to 14, in percent of the target.

## What the windows ask of the law

Every hot corner needs more current than every cold one. One current of 44 to 50.5 uA serves all four cold windows, and 71.5 uA serves all four hot ones (ss_hot at its lower end, x_ff_hot_low at its upper end). The ratio 71.5 / 46 = 1.55 over 233 K to 358 K is a current in proportion to absolute temperature, about 60 uA at 27 C, which also falls inside the tt window, with no dependence on the process or the passives' corner. That law reaches every trap24 window with no margin at ss_hot and x_ff_hot_low.

The laws the kit's DC parts give do not:

| law | trap24 reach at ss_hot / ss_cold / ff_cold |
|---|---|
| the constant-gm trap reference as built | −9.8 / −18.1 / +7.4 % |
| a fixed copy of IREF | −9.7 / +6.2 / −0.4 % |
| half of each | −9.7 / −2.6 / +3.3 % |
| three quarters fixed, one quarter constant-gm | −9.7 / +2.4 / +1.4 % |

The constant-gm current goes as 1/(mu R^2), so it rises with temperature but falls about 20 % for a 10 % resistor corner, which the locked corners pair with the slow MOS and the high capacitor. A PTAT current from a delta-Vbe or a weak-inversion pair goes as T/R and has the same fault: set to 60 uA at tt, at ss_cold it would read 0.71 of that where the window needs 0.73 to 1.07, and at ff_cold 0.86 where it needs at most 0.84. A mix of a fixed current and the constant-gm current cannot reach ss_hot at all, since both read 51 uA there. The mix is also not buildable without touching the gain bias: the IREF pin sits at 0.89 V (tt) to 1.00 V (ss_cold, 1.08 V supply), so no PMOS copy can feed the old replica node from a long-device diode at the pin, and a copy of the existing 0.13 um replica moves by 4 to 5 % with its offset.

trap52 forms no notch at the slow corners at any current from 25 to 90 uA: its reach there is an inductor fault (notes "ai52: loss near self-resonance", "ai52: the port conductance keeps the loss a balance of two large terms"), not a reference one.

## Attempts on this link

1. Long-channel constant-gm cell, lengths 2 to 10 um (note "f0 spread over corners is not held by the reference"): ss_cold current 0.61 to 0.65 of tt against the 0.73 to 1.07 the window asks.
2. Short-channel constant-gm replica of xm4: 0.80 / 0.76 / 1.21 at ss_hot / ss_cold / ff_cold, worse at every corner.
3. A resistor across xn1 (20 to 80 kohm) and an rsil share in the rppd: no gain.
4. This measurement: every linear mix of a fixed current and the constant-gm current leaves ss_hot 9.7 % short, and the law that fits (PTAT with no resistor dependence) cannot be built from a DC reference of the kit's resistors.

## Where it stands

The reach link is short by 9.8 % at ss_hot and 18.1 % at ss_cold for trap24 with the reference as built. A reference that closes it must follow absolute temperature without following the resistor corner, for example IREF scaled by a ratio of two currents that share one resistor (a PTAT current over a temperature-flat one); or the inductor itself must rest less on temperature. Neither is built.
