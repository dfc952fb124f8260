# Rows still missed and what was tried

The sign-off run of the README's results table (drawn leaves extracted, after the trim pick) misses the rows below. Each stays on the pending list with its worst figure. The notes named in the last column hold the attempts, with their runs and figures.

The peaked load at node D (note "Node D: the peaked load and the notch tolerance it leaves") met rej_wlan24, rej_wlan52, rej_wlan52_mc and midcode_wlan52 at every corner, and rej_2g44 at tt and ff_cold. It holds both WLAN bands 8.7 and 5.5 dB down at the worst corner before the traps. What is left comes from the traps.

| rows | worst figure | cause | attempts (notes) |
|---|---|---|---|
| rej_2g44, midcode_2g44, midcode_wlan24, rej_2g44_mc | 10.6 dB at ss_cold (20 dB needed); 20.4 dB at tt | trap24's f0 spreads beyond the DAC's reach at the slow corners, so code 15 leaves its notch at 2.10 GHz at ss_cold and the node's relief carries the row alone | "f0 spread over corners is not held by the reference" (three reference laws); "Traps retuned on the drawn leaves" (five shunt and capacitor sizings); "trap24 f0 spread and tuning range"; "Switched-cascode tuning DAC" |
| rej_5g25, midcode_5g25, rej_5g25_mc | 9.4 dB at ss_hot (15 dB needed); 10.5 dB at tt | trap52 forms no notch at the slow corners and has Q near 5 at tt, because its loss is the difference of two terms of about 480 ohm and its self-resonance sits at 1.17 f0 | "ai52 works too close to its self-resonance" (four forms, two with tracking shunts); "Traps retuned on the drawn leaves"; "The kick bench passed on Gear's damping" (three shunt lengths) |
| compression, blocker_2g44, blocker_5g25, desense | compression 1.48 dB at tt; blocker_5g25 7.2 dB at ff_cold; desense 1.08 dB at ff_cold | both inductors are linear to some tens of millivolts at the port, and trap24's transconductor takes the port's 0.2 V swing at -23 dBm on its gate | "ai24 linear range" (three inductor forms); "Notches collapse under strong signals"; "Compression with the peaked node D" |
| trap24_sigma, trap52_sigma | 0.71 % and 0.80 % (0.3 % needed) | f0 rests on the short signal devices of the gyrator loop | "trap24 f0 mismatch rests on the short signal devices" (two sizings and the bound with every loop device ideal, 0.26 %); "trap52 f0 moves 3 % under mismatch" |
| notch_tolerance | 0 % at tt, ss_hot and ss_cold, 0.10 % at ff_cold (2.1 % needed) | ideal traps of X0 265 / 767 ohm take the peaked node's band edges below 11 dB with both notches on target; within the 0.3 V swing budget no load found leaves them more than 1.45 % | "Node D: the peaked load and the notch tolerance it leaves" (six loads on the transistors, a load scan and a shunt scan on the model) |

The same analysis runs through the trap rows. The gain-boosted gyrator sets f0 and loss through transistor terms several times larger than the result, and those terms follow the MOS corner, the supply and the signal swing. A form whose self-resonance sits near twice f0 would cut these terms to less than twice the result. The tolerance bench adds a constraint on that form: on the peaked node, traps inside the plan's reactance box leave the band edges short, so the swing budget, the reactance box or the node's droop must move before such traps can close the chain.

The trap budget on the built node (note "Trap budget on node D as built") narrows this further. With ideal traps the in-band gain row stands only about 0.15 dB above its limit even for a weak trap52, so no trap point reaches the tolerance that half a DAC step needs, and no trap52 point meets its two rows and the gain row together. Nineteen ai52 port forms (note "ai52: the port conductance keeps the loss a balance of two large terms") and a drawn push-pull ai24 (note "ai24 with a push-pull port") were tried against the inductors' own budgets; none kept its rows in the whole circuit, so ip/ still holds the gain-boosted forms.

