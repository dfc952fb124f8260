# tafnotch

tafnotch is a 3.1 to 4.8 GHz low-noise amplifier IP for an ultra-wideband receiver on IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim), for a 1.2 V ±10 % supply and −40 to 85 °C. A series LC input match feeds a source-degenerated cascode. Its load at the drain (node D) is a tank peaked near 4 GHz, which already holds both WLAN bands 5 to 9 dB down, and two series traps at node D take them further down. Each trap is a cap_cmim in series with a gain-boosted active inductor, biased by its own 4-bit current DAC from a constant-gm trap reference, so each notch can be retuned from pins. A source follower drives the mixer input.

```
             inmatch               gainstage                      sfdrv
 RFIN ──┤├──(2.9 nH)──┬── M1 ── M2 ──┬── node D ──┬──────────────── follower ── OUT ── mixer input
 50 ohm   5 pF    G   │  Ls 0.8 nH   │ 2.4 nH+R_L │                               (200 fF || 2 kohm)
                      │              │            ├── trap24: C24 ── ai24 ── tdac ── C24_0..3
                   VB1 (bias)     VCAS (bias)     └── trap52: C52 ── ai52 ── tdac ── C52_0..3

 IREF ── bias (cascode mirror): VB1, VCAS, VBSF; trapref (constant gm): IR24, IR52
```

Every block is hand-written SPICE in `ip/`, one subcircuit a file, with the reason for each size beside the device. The coils are lumped Q-10 models (`coil_q10`), since the kit has no inductor model. Four leaves are drawn by `layout/draw.py` and run from their extracted netlists (capacitance only): the gain pair `gm_pair`, the active inductors `ai24` and `ai52`, and the tuning DAC `tdac`. The blocks not drawn yet carry estimated wire loads (the kit's `cparasitic`) on their main nets.

## Pins

| pin | direction | function |
|---|---|---|
| RFIN | input | RF input, 50 ohm |
| OUT | output | to the mixer input |
| IREF | input | 100 uA reference current into the pin |
| C24_0..C24_3 | input | trap24 DAC code, binary, C24_3 the MSB |
| C52_0..C52_3 | input | trap52 DAC code, binary, C52_3 the MSB |
| VDD, VSS | supply | 1.2 V ±10 % |

## Trimming the notches

The notch frequencies move with process and temperature, so the codes are set for the part in hand. The codes hold only at the temperature and supply at which they were picked. Pick them again when either moves, because codes held from another temperature or supply can miss the in-band gain row and the rejection rows. `model/pick.py` picks them: from the trap block simulations at the corner it finds the code pair that maximises the least margin of the four rejection rows and of the least in-band gain (at least 11 dB from 3.1 to 4.8 GHz, so that rejection is never bought with gain), and every bench that needs trimmed codes (func, ac, noise, sp, compress, midcode) runs that pick first through `model/trim.py` and prints the codes it used. The pick runs on the corner's nominal models, and every mismatch sample keeps the corner's codes, as a part trimmed at that temperature and supply would.

## The model

`model/` holds a small-signal model of the whole chain that reads like its equations, one module a block: the input match as a series resonator whose coil Q is a parameter (`match.py`), the gain stage and the follower as noisy two-ports, node D with both traps as shunt admittances at each code (`node.py`), and the cascade from a 50 ohm source at 290 K to the mixer input (`lna.py`, on the two-port algebra of `twoport.py`). Noise is cascaded as correlation matrices in chain form (Hillbrand and Russer, "An efficient method for computer aided noise analysis of linear amplifier networks", the chain representation). The model gives gain, NF and the rejection rows at any code pair, and each notch's position and depth against its code.

Its parameters come from block simulations that run at the corner through signoff's header and netlist (`model/blocks.py`, decks `benches/model_*.sp`): the gain stage's and the follower's Y parameters and noise correlation (from four noise terminations, checked against a fifth), each trap's admittance and noise current at all 16 codes, the match's blocking capacitor and the corner temperature. The `model` bench builds the model, picks the codes, runs the whole circuit at those codes and prints `gain_err_db` for the specification's row `model_gain`, with the model's NF and notch positions beside the transistors'. In the sign-off run of the results table below, with the drawn leaves extracted, the model's gain at 4 GHz was within 0.066 / 0.084 / 0.054 / 0.022 dB of the transistors' and its NF within 0.012 / 0.016 / 0.008 / 0.010 dB (tt / ss_hot / ss_cold / ff_cold). The records that CI cannot hold (notch against all 16 codes, gain and NF against coil Q from 8 to 12, notch depth against blocker level, the notch tolerance against a shunt at node D) are written by `make sweep`, and the [datasheet](doc/datasheet.md) is drawn from the model and the last sign-off run.

## Notch tolerance

Each rejection row holds only while its notch sits close to its target, so the trim step and the traps' mismatch are budgeted against a tolerance. The `tolerance` bench (`model/tolerance.py`) takes the model's blocks at the corner, hangs ideal series traps on node D (a capacitor of reactance X0 at the target, a series loss of X0/Q, and an inductor whose own resonance sits at twice the notch), and moves both notches by ±d in all four sign pairs. d_max is the largest d, in steps of 0.05 %, at which the four rejection rows and the in-band gain row all hold. The bench also prints node D's relief without traps and, with both notches on target, the least in-band gain, S11, NF, node D's peak swing at a −23 dBm 4 GHz input and each trap's current there.

| node D load | figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| before: 4 nH coil + 45 Ω | d_max, X0 265 / 767 Ω, Q 20 / 30 / 40 | 1.30 / 1.85 / 2.00 % | 1.05 / 1.25 / 1.35 % | 1.25 / 1.80 / 1.95 % | 1.45 / 1.95 / 2.10 % |
| | least in-band gain on target, Q 20 | 12.8 dB | 11.7 dB | 12.8 dB | 13.7 dB |
| | relief 2.4 / 5.2 GHz | 3.4 / 0.1 dB | 2.9 / 0.8 dB | 3.0 / 0.5 dB | 3.9 / −0.5 dB |
| built: 2.4 nH coil + 7 Ω, 370 fF | d_max, X0 265 / 767 Ω, Q 20 / 30 / 40 | missed on target | missed on target | missed on target | 0.10 / 0.15 / 0.20 % |
| | least in-band gain on target, Q 20 | 9.7 dB | 8.3 dB | 9.4 dB | 11.1 dB |
| | relief 2.4 / 5.2 GHz | 9.3 / 7.3 dB | 8.6 / 8.3 dB | 8.7 / 8.4 dB | 9.5 / 5.7 dB |

Every figure is the model's, with the drawn leaves extracted: before, from the blocks of `signoff sim` runs of the `model` bench; built, from the `tolerance` bench of the sign-off run. The bench prints 0 where the rows miss with both notches on target. The built node holds node D at 0.28 V peak for −23 dBm and gives today's traps three of the four rejection rows at tt, but it leaves ideal traps inside the plan's reactance box no tolerance: the peaked load and ideal traps of that X0 together take the band edges below 11 dB. The note "Node D: the peaked load and the notch tolerance it leaves" gives the scans behind this, and the choices left for the traps.

The record `doc/trap_budget.md` (`make sweep`, `sweep/trap_budget.py`) scans each trap's X0, self-resonance and Q on the built node, the other trap held, with the worst of the four corners in each cell (model, drawn leaves extracted, blocks of the `tolerance` bench). trap24 at 265 Ω, f_self 2·f0 and Q 20 to 30 holds both 2.4 GHz rows on target, with the in-band gain row only 0.15 to 0.18 dB above its limit and d_max 0.80 to 0.95 %. No trap52 point of X0 600 to 2800 Ω, f_self 1.3 to 3·f0 and Q 10 to 40 meets the two 5.2 GHz rows and the gain row together. The nearest (1250 to 1400 Ω, f_self 1.5 to 1.7·f0, Q 20) misses each by less than 1 dB. The gain row is the short link of the chain on this node (note "Trap budget on node D as built").

The record `doc/ref_window.md` (`make sweep`, `sweep/ref_window.py`, drawn leaves extracted, schematic periphery) feeds each DAC an ideal reference current and reads the currents that keep each target inside codes 1 to 14. For trap24 they are 44 to 64 uA at tt, at least 71.5 uA at ss_hot, 44 to 64 uA at ss_cold and 35 to 50.5 uA at ff_cold, where the trap reference gives 51.2, 51.1, 32.0 and 45.5 uA: the DAC's reach is short by 9.8 % at ss_hot and 18.1 % at ss_cold. The windows ask for a current in proportion to absolute temperature that does not follow the resistor corner; trap52 forms no notch at the slow corners at any current (note "Trap reference: the current each corner needs").

## Results

The table gives every row of the specification's locked limits and of the project's own rows at each corner. The figures come from `signoff run signoff/tafnotch.toml`, with the drawn leaves extracted and every other block from its schematic. Rows that are not met at every corner stand in `signoff/pending`, a row each with its worst figure and reason; `.ci/run` prints that list first.

<!-- results: generated by doc/results.py from the run folders of signoff run signoff/tafnotch.toml; do not edit -->

From `signoff run signoff/tafnotch.toml` (report.json of 2026-12-25, verdict OPEN).

| row | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| function_tt | ≥ 11 dB | 18.49 |  |  |  | extracted core, schematic periphery |
| function | ≥ 11 dB | 18.49 | 17.76 | 19.50 | 18.82 | extracted core, schematic periphery |
| gain | ≥ 11 dB | 12.04 | 12.21 | 13.42 | 12.41 | extracted core, schematic periphery |
| nf | ≤ 5 dB | 3.51 | 3.98 | 3.16 | 2.73 | extracted core, schematic periphery |
| s11 | ≤ -7 dB | -9.96 | -10.04 | -10.47 | -10.23 | extracted core, schematic periphery |
| rej_2g44 | ≥ 20 dB | 20.38 | 12.32 | 11.06 | 23.23 | extracted core, schematic periphery |
| rej_wlan24 | ≥ 10 dB | 16.78 | 11.73 | 10.64 | 19.13 | extracted core, schematic periphery |
| rej_5g25 | ≥ 15 dB | 9.84 | 9.30 | 10.21 | 9.59 | extracted core, schematic periphery |
| rej_wlan52 | ≥ 8 dB | 9.21 | 8.57 | 9.47 | 8.29 | extracted core, schematic periphery |
| compression | ≤ 1 dB | 1.47 | 0.94 | 1.55 | 1.49 | extracted core, schematic periphery |
| stability | ≥ 1 | 19.70 | 28.78 | 24.20 | 14.52 | extracted core, schematic periphery |
| stability_kick | ≤ 1 mV | 0.000104 | 0.000917 | 0.0488 | 0.00075 | extracted core, schematic periphery |
| startup | ≤ 1 mV | 4.62e-05 | 0.00181 | 0.000157 | 5.03e-05 | extracted core, schematic periphery |
| power | ≤ 13 mW | 12.06 |  |  |  | extracted core, schematic periphery |
| model_gain | ≤ 1 dB | 0.0663 | 0.0841 | 0.0544 | 0.0224 | model |
| rej_2g44_mc, 10 samples | ≥ 20 dB | 17.88 |  |  |  | extracted core, schematic periphery |
| rej_wlan24_mc, 10 samples | ≥ 10 dB | 14.94 |  |  |  | extracted core, schematic periphery |
| rej_5g25_mc, 10 samples | ≥ 15 dB | 9.51 |  |  |  | extracted core, schematic periphery |
| rej_wlan52_mc, 10 samples | ≥ 8 dB | 8.86 |  |  |  | extracted core, schematic periphery |
| rej_5g25_stretch | ≥ 40 dB | 9.84 | 9.30 | 10.21 | 9.59 | extracted core, schematic periphery |
| notch_nf_cost | ≤ 0.3 dB | 1.20 | 1.22 | 1.37 | 0.905 | extracted core, schematic periphery |
| stability_hv_cold | ≥ 1 | 18.68 |  | 23.60 |  | extracted core, schematic periphery |
| stability_kick_hv_cold | ≤ 1 mV | 0.0341 |  | 1.07 |  | extracted core, schematic periphery |
| startup_hv_cold | ≤ 1 mV | 0.000103 |  | 0.000181 |  | extracted core, schematic periphery |
| rej_wlan52_lv_cold | ≥ 8 dB | 7.92 |  |  |  | extracted core, schematic periphery |
| startup_state | ≤ 10 mV | 0.00026 | 0.013 | 0.000785 | 0.000256 | extracted core, schematic periphery |
| blocker_2g44 | ≥ 20 dB | 15.63 | 11.50 | 10.28 | 14.15 | extracted core, schematic periphery |
| blocker_5g25 | ≥ 15 dB | 8.72 | 9.18 | 9.83 | 7.22 | extracted core, schematic periphery |
| desense | ≤ 1 dB | 0.997 | 0.245 | 0.492 | 1.06 | extracted core, schematic periphery |
| rej_above | ≥ 0 dB | 10.35 | 11.00 | 11.93 | 8.48 | extracted core, schematic periphery |
| relief_wlan24 | ≥ 8 dB | 9.32 | 8.66 | 8.75 | 9.45 | extracted core, schematic periphery |
| relief_wlan52 | ≥ 5 dB | 7.19 | 8.31 | 8.38 | 5.48 | extracted core, schematic periphery |
| notch_tolerance | ≥ 2.1 % | 0 | 0 | 0 | 0.1 | model |
| compress_reference | ≤ 0.2 dB | 0.00379 | 0.013 | 0.0205 | 0.0116 | extracted core, schematic periphery |
| midcode_2g44 | ≥ 20 dB | 20.30 | 11.94 | 10.84 | 22.25 | extracted core, schematic periphery |
| midcode_wlan24 | ≥ 10 dB | 18.56 | 11.37 | 10.43 | 14.86 | extracted core, schematic periphery |
| midcode_5g25 | ≥ 15 dB | 9.86 | 9.34 | 10.27 | 9.82 | extracted core, schematic periphery |
| midcode_wlan52 | ≥ 8 dB | 9.32 | 8.62 | 9.53 | 8.51 | extracted core, schematic periphery |
| trap24_sigma, 30 samples | ≤ 0.003 | 0.0071 |  |  |  | extracted core, schematic periphery |
| trap52_sigma, 30 samples | ≤ 0.003 | 0.0102 |  |  |  | extracted core, schematic periphery |
| trap24_step | ≤ 2.4 % | 2.21 | 1.94 | 2.28 | 2.35 | extracted core, schematic periphery |
| trap24_monotonic | ≥ 0 % | 1.16 | 0.833 | 1.35 | 1.34 | extracted core, schematic periphery |
| ref_startup_state | ≤ 10 mV | 0.0005 | 0.0005 | 0.0004 | 0.0005 | extracted core, schematic periphery |
| ref_chain_24, 30 samples | ≤ 0.006 | 0.00496 |  |  |  | extracted core, schematic periphery |
| ref_chain_52, 30 samples | ≤ 0.006 | 0.00345 |  |  |  | extracted core, schematic periphery |

Drawn leaves, extracted (capacitance only): ai24, ai52, tdac, gm_pair; every other block is its schematic.

<!-- end of results -->

## Setting up and running

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the kit's `SG13_dev` library, Python 3 and the `signoff` command on your PATH. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine, because each installs the Python packages first:

```
make demo    # every whole-circuit bench at the typical corner, side by side, then one table
make test    # what CI runs: pytest, the block benches at tt, then signoff run on every configuration
```

`.ci/run` is the CI entry point. It checks the tools, prints `signoff/pending`, runs `make test` and prints its wall time, the time of each step and the core-seconds of each whole-circuit bench. On 8 cores, from a clean clone with an empty HOME, it took 4241 s, of which 4104 s were the whole-circuit `signoff run`, so CI runs past its 30-minute aim. The kick bench sets that time: 64 transients of 25 ns at a 3 ps step take about 40 to 47 minutes a run on one core (16271 core-seconds over its six runs, the four corners and the two at 1.32 V and −40 °C). The transient grew from 15 ns with the peaked node D, whose trap loop modes ring longer (note "The kick rings longer on the peaked node D").

While you design, run one bench at one corner:

```
signoff sim signoff/tafnotch.toml trap24 --corner tt --samples 0
```

| target | what it does |
|---|---|
| `make layout` | draws gm_pair, tdac, ai24 and ai52 into `build/layout` |
| `make layout-png` | redraws the snapshots `doc/layout_*.png` |
| `make blocks` | the block benches (stage, the trap sweeps and margins, ref) at tt on the schematic |
| `make traps` | the trap sweeps, swing transients and device margins at every corner (outside CI) |
| `make sweep` | records outside CI: each block's shortest bench at the corner crossings (`doc/crossings.md`), the model's notch against code and gain and NF against coil Q beside the trap benches (`doc/model_sweep.md`), the notch depth against blocker level from -60 to -20 dBm (`doc/blocker_sweep.md`), the notch tolerance with ideal shunts added at node D (`doc/tolerance_scan.md`), each trap's rows against its reactance, self-resonance and Q on node D as built (`doc/trap_budget.md`), and the DAC reference currents that keep each target inside codes 1 to 14 at the corners and crossings, with the reach of candidate reference laws (`doc/ref_window.md`) |
| `make stability` | stab, kick, ramp and both trap sweeps once at every crossing of 1.08 and 1.32 V with −40 and 85 °C at tt, ss and ff, passives following the process, into `doc/stability_crossings.md`, outside CI, about two hours on 8 cores; the record, with its misses stated in words, is not committed yet, because no complete run of the circuit as it stands has been made (`signoff/pending`) |
| `make results` | writes the results table above from the last `signoff run` |
| `make datasheet` | writes the [datasheet](doc/datasheet.md) and its plots from the last `signoff run`, which it starts first when there is none |

## Configurations

| configuration | judges |
|---|---|
| `signoff/tafnotch.toml` | the whole circuit and the model at the four corners of the specification, the mismatch rows, the project's rows, and two planted circuit faults: the trap reference's start-up device left open, and trap24's upper code bits swapped. The rows ending in `_hv_cold` run stab, kick and ramp at 1.32 V and −40 °C with the process and passives of tt and of ss_cold, and `rej_wlan52_lv_cold` runs the trimmed ac bench at 1.08 V and −40 °C with those of tt (slow process there is the corner ss_cold); the table gives them under those corners |
| `signoff/gm_pair.toml` | the drawn gain pair: DRC, LVS and its transconductance, with a planted layout fault |
| `signoff/ai24.toml`, `signoff/ai52.toml` | the drawn active inductors: DRC, LVS and the inductance at 2 GHz, each with a planted layout fault |
| `signoff/tdac.toml` | the drawn DAC: DRC, LVS and its least code step |

## Benches

| bench | analysis | figures |
|---|---|---|
| func | .ac at 4 GHz, then a three-tone transient: 4 GHz at −60 dBm, 2.44 and 5.25 GHz at −40 dBm | gain_4g_db, sup_2g44_db, sup_5g25_db, desense_db |
| ac | .ac 1 to 8 GHz | gain_min_db, rej_*, rej_above_db, tilt_db |
| noise | .noise, and a copy without the traps | nf_4g_db, notch_nf_db |
| sp | .sp at RFIN | s11_max_db |
| compress | one transient, plateaus at −50, −29, −26 and −23 dBm | gain_dev_db, ref_dev_db, node D and trap port swing |
| midcode | .ac with each notch moved half a DAC step off the code grid, after the pick | rej_* |
| stab | .sp with port 2 at OUT's own DC level, 64 code states | k_min |
| kick | current kicks into node D and each trap port, 64 code states, judged 21.5 ns after the kick | ring_pp_mv |
| ramp | VDD ramped from 0 in 20 ns and in 20 us, codes 0/0 and 15/15 | ring_pp_mv, op_dev_mv |
| power | transient at codes 15/15 | power_mw |
| tolerance | command: the model's blocks at the corner with ideal series traps at node D, both notches moved by ±d in all four sign pairs | dmax_*_pct, relief_*, node D's swing and each trap's current at −23 dBm |
| relief | .ac 1 to 8 GHz of the circuit without its traps (the noise bench's copy), so node D's own load is judged against the WLAN bands | gain_4g_db, gain_min_db, relief_* |
| model | block simulations, the model, the pick, then .ac and .noise of the whole circuit at the picked codes | gain_err_db, nf_err_db, model and transistor gain, NF and notch positions |
| stage, ref | block benches | operating points and device margins of the gain stage; reference currents and start-up |
| trap24, trap52 | trap sweeps | trap f0, Re Z beside node D's impedance, X0 = 1/(ω0·C), Q = X0/Re Z, reactance slope, self-resonance and the trap's 4 GHz current at node D's 0.3 V swing budget at all 16 codes |
| trap24_swing, trap52_swing | trap swing transients | f0 and L against the port swing at the nominal code |
| trap24_margins, trap52_margins | trap operating points | supply current, each device's margin above vdsat, the port sink's DC and the inductor's draw over it at codes 0, nominal and 15 (schematic only) |
| trap_ref_window (sweep/crossings.toml, `make sweep`) | both traps on node D, each DAC on an ideal reference current of 25 to 90 uA | notch at codes 1, 8 and 14 against the current; the trap reference's own current at the corner |
| pair, ai24, ai52, dac | drawn leaves alone | transconductance, inductance, DAC steps |

Every whole-circuit bench drives RFIN from 50 ohm, loads OUT with the mixer-input model, feeds IREF from a current source with 200 kohm in parallel, and sets the code pins through 1 kohm. Noise figure is referred to a 290 K source at every corner: the source resistor is noiseless and its 290 K noise is added in the measurement (`measure/measure.py`). Gain is the voltage at OUT over the source's available voltage. func, kick and ramp integrate trapezoidally, which keeps a trap's ring where Gear would damp it; kick sets the method again after every `reset`, because a reset restores the header's Gear. compress keeps Gear at a 1 ps step. The steps and settling times were checked by halving and doubling them (`doc/design_review.rst`).

## Layout of the project

| folder | holds |
|---|---|
| ip/ | one subcircuit a file, the top `tafnotch` included |
| benches/ | ngspice decks and the shared harness |
| measure/ | the measurements that turn bench output into figures (Python) |
| model/ | the model of the chain, its block simulations and bench, the trim pick and the command that runs it before a bench |
| layout/ | the drawing script and the snapshot script |
| signoff/ | the configurations, the locked limits they include, `pending` |
| sweep/ | the corner-crossing configuration and the scripts that write the sweep records |
| tests/ | pytest on the measurements and the pick; `tests/cases/` holds their decks, `tests/faults/` the planted faults |
| doc/ | `design_review.rst`, layout snapshots, the results generator and a note for each design failure in `doc/notes/` |
