# Rows still missed and what was tried

The sign-off run of the README's results table (drawn leaves extracted, after the trim pick) misses the rows below. Each stays on the pending list with its worst figure. The notes named in the last column hold the attempts, with their runs and figures.

| rows | worst figure | cause | attempts (notes) |
|---|---|---|---|
| rej_2g44, rej_wlan24, midcode_2g44, midcode_wlan24, rej_2g44_mc | 5.1 dB at ss_cold (20 dB needed); 19.8 dB at tt | f0 of the gyrator inductors spreads about −23 to +22 % over the corners, while the DAC moves each notch about 25 % from code 0 to code 15 (−14 to +10 % around the target at tt), so the slow corners run out of codes | "f0 spread over corners is not held by the reference" (three reference laws); "Traps retuned on the drawn leaves" (five shunt and capacitor sizings); "trap24 f0 spread and tuning range"; "Switched-cascode tuning DAC" |
| rej_5g25, rej_wlan52, midcode_5g25, midcode_wlan52, rej_5g25_mc, rej_wlan52_mc | 2.1 dB at ss_cold (15 dB needed); 6.4 dB at tt | as above, and trap52's Q near 5 at tt, because its loss is the difference of two terms of about 480 ohm and the port shunt must keep it positive, and its kick ring short, at ff_cold | "ai52 works too close to its self-resonance" (four forms, two with tracking shunts); "Traps retuned on the drawn leaves"; "The kick bench passed on Gear's damping" (three shunt lengths) |
| compression, blocker_2g44, blocker_5g25, desense | compression 1.29 dB at ff_cold; blocker_5g25 0.4 dB at ff_cold; desense 1.65 dB at ff_cold | both inductors are linear to some tens of millivolts at the port, and a series trap steps node D's swing up by X0/R_D at its notch | "ai24 linear range" (three inductor forms); "Notches collapse under strong signals" |
| trap24_sigma, trap52_sigma | 0.69 % and 0.73 % (0.3 % needed) | f0 rests on the short signal devices of the gyrator loop | "trap24 f0 mismatch rests on the short signal devices" (two sizings and the bound with every loop device ideal, 0.26 %); "trap52 f0 moves 3 % under mismatch" |

The same analysis runs through all of them. The gain-boosted gyrator sets f0 and loss through transistor terms several times larger than the result, and those terms follow the MOS corner, the supply and the signal swing. A form whose self-resonance sits near twice f0 (about 17 nH with 13 fF across the port for trap52) would cut these terms to less than twice the result, and is the next step.
