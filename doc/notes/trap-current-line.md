# Trap current line

The plan's current line (budget rows; design review case "The linear range asks for class-A current that the power row cannot hold") asks that each inductor's output devices carry as DC at least 0.7 of the trap's in-band peak current at node D's −23 dBm swing, at the lowest trimmed code, and that each inductor draw at most twice its output current.

## What the benches print

- `iout` (the margins benches, `benches/trap24_margins.sp` and `benches/trap52_margins.sp`, at codes 0, the nominal code and 15): the DC of the port's sink xm7, the output device that carries the port current. The margins benches name devices and run on the schematic; the drawn leaves are extracted with capacitance only, so their operating point is the schematic's.
- `draw` and `draw_max` (the margins benches): the inductor's supply current, its DAC current included, over iout.
- `ipk4g` (the trap sweeps, `benches/trap24.sp` and `benches/trap52.sp`, at all 16 codes, drawn leaves): the trap's peak current at 4 GHz for node D's swing budget of 0.3 V, that is 0.3 V over the trap's own |Z| at 4 GHz.

The line is iout / ipk4g at the code whose notch sits on the target after the pick: code 8 at tt, codes near 4 at ff_cold, and code 15 at the slow corners, where the target lies above code 15.

## Seen

Runs: `signoff sim signoff/tafnotch.toml trap24_margins trap52_margins --corner tt,ss_hot,ss_cold,ff_cold --schematic` for iout and the draw; `signoff sim signoff/tafnotch.toml trap24 trap52 --corner tt,ss_hot,ss_cold,ff_cold --samples 0` for ipk4g on the drawn leaves. Each cell is iout / ipk4g and the ratio.

| trap | corner | code 0 | code 8 | code 15 | draw_max |
|---|---|---|---|---|---|
| trap24 | tt | 208 / 44 uA, 4.72 | 266 / 205 uA, 1.30 | 317 / 439 uA, 0.72 | 4.03 |
| trap24 | ss_hot | 205 / 115 uA, 1.79 | 261 / 46 uA, 5.64 | 307 / 127 uA, 2.42 | 4.06 |
| trap24 | ss_cold | 125 / 211 uA, 0.59 | 160 / 99 uA, 1.61 | 191 / 16 uA, 12.2 | 4.09 |
| trap24 | ff_cold | 189 / 42 uA, 4.50 | 243 / 266 uA, 0.91 | 290 / 605 uA, 0.48 | 4.02 |
| trap52 | tt | 294 / 253 uA, 1.16 | 374 / 206 uA, 1.82 | 442 / 193 uA, 2.29 | 3.61 |
| trap52 | ss_hot | 281 / 190 uA, 1.48 | 344 / 182 uA, 1.89 | 384 / 167 uA, 2.31 | 3.72 |
| trap52 | ss_cold | 174 / 89 uA, 1.96 | 221 / 421 uA, 0.53 | 261 / 337 uA, 0.77 | 3.71 |
| trap52 | ff_cold | 272 / 200 uA, 1.36 | 347 / 170 uA, 2.04 | 413 / 161 uA, 2.56 | 3.55 |

At the on-target codes both traps meet the line of 0.7: trap24 1.30 at tt and 0.91 to 4.5 around code 4 at ff_cold, trap52 1.82 at tt and 1.36 to 2.04 at ff_cold. At the slow corners no code is on target, and the figures at code 15 (2.42 and 12.2 for trap24) describe a notch that sits below its target. On the schematic the same currents read very differently: trap24's |Z| at 4 GHz, code 8, tt is 532 ohm there against 1461 ohm drawn, because the drawn ai24 self-resonates nearer 4 GHz (f_self 1.88 f0), which raises its reactance in the band. The line must therefore be read on the drawn leaves.

Neither inductor meets the draw budget: each draws 3.5 to 4.1 times its output current, because the DAC current, the cascode load xp4, the bias copies and the level-shift current all come on top of the port's class-A current.

## Why the draw is not mended here

The draw budget asks for the cascode load and the bias copies to come down to the port's own current, which the gain-boosted form cannot do with its load xp4 carrying more than the port (300 against 266 uA at tt in ai24). The line itself holds at the on-target codes, so the compression that trap24 sets (note "Compression with the peaked node D") comes from its linear range, the port's swing on xm4's gate, not from the port's class-A current. The draw stays listed with the trap budgets in signoff/pending.
