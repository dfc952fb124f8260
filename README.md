# tafnotch

tafnotch is a 3.1 to 4.8 GHz low-noise amplifier IP for an ultra-wideband receiver on IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim), for a 1.2 V ±10 % supply and −40 to 85 °C. A series LC input match feeds a source-degenerated cascode. Two series traps at the cascode's drain (node D) hold 2.4 GHz and 5.2 GHz WLAN down. Each trap is a cap_cmim in series with a gain-boosted active inductor whose bias comes from its own 4-bit current DAC, so each notch can be retuned from pins. A source follower drives the mixer input.

```
             inmatch               gainstage                      sfdrv
 RFIN ──┤├──(2.9 nH)──┬── M1 ── M2 ──┬── node D ──┬──────────────── follower ── OUT ── mixer input
 50 ohm   5 pF    G   │  Ls 0.8 nH   │ 4 nH + R_L │                               (200 fF || 2 kohm)
                      │              │            ├── trap24: C24 ── ai24 ── tdac ── C24_0..3
                   VB1 (bias)     VCAS (bias)     └── trap52: C52 ── ai52 ── tdac ── C52_0..3

 IREF ── bias (cascode mirror): VB1, VCAS, IR24, IR52, VBSF
```

Every block is hand-written SPICE in `ip/`, one subcircuit a file, with the reason for each size beside the device. The coils are lumped Q-10 models (`coil_q10`), since the kit has no inductor model. Estimated wire loads are the kit's `cparasitic` on the main nets of each leaf that is not drawn yet and on the level cells' own nets.

## Pins

| pin | direction | function |
|---|---|---|
| RFIN | input | RF input, 50 ohm |
| OUT | output | to the mixer input |
| IREF | input | 100 uA reference current into the pin |
| C24_0..C24_3 | input | trap24 DAC code, binary, C24_3 the MSB |
| C52_0..C52_3 | input | trap52 DAC code, binary, C52_3 the MSB |
| VDD, VSS | supply | 1.2 V ±10 % |

Code 8 on both DACs centres the notches at the typical corner (2.445 and 5.26 GHz in the `ac` bench). Every bench runs code 8 until the model's trim pick exists.

## Results

The table gives every row of the specification's locked limits at the typical corner (tt, 1.2 V, 27 °C). Each figure comes from the schematic (transistors and kit passives, no extracted layout) in the bench named beside it, from `signoff run signoff/tafnotch.toml`. The rows that are not met at every corner stand in `signoff/pending` with their worst figure.

| row | limit | tt | bench | source |
|---|---|---|---|---|
| function_tt | ≥ 11 dB | 17.4 dB | func, tt | schematic |
| function | ≥ 11 dB | 17.4 dB | func, tt | schematic |
| gain | ≥ 11 dB | 14.1 dB | ac, tt | schematic |
| nf | ≤ 5 dB | 3.71 dB | noise, tt | schematic |
| s11 | ≤ −7 dB | −9.26 dB | sp, tt | schematic |
| rej_2g44 | ≥ 20 dB | 29.5 dB | ac, tt | schematic |
| rej_wlan24 | ≥ 10 dB | 22.3 dB | ac, tt | schematic |
| rej_5g25 | ≥ 15 dB | 25.7 dB | ac, tt | schematic |
| rej_wlan52 | ≥ 8 dB | 12.6 dB | ac, tt | schematic |
| compression | ≤ 1 dB | 2.78 dB | compress, tt | schematic |
| stability | K ≥ 1 | 3.44 | stab, tt | schematic |
| stability_kick | ≤ 1 mV | 0.0009 mV | kick, tt | schematic |
| startup | ≤ 1 mV | 0.28 mV | ramp, tt | schematic |
| power | ≤ 13 mW | 11.36 mW | power, tt | schematic |
| model_gain | ≤ 1 dB | not built | model | model |
| rej_2g44_mc | ≥ 20 dB | 8.2 dB | ac, tt, 10 samples | schematic |
| rej_wlan24_mc | ≥ 10 dB | 7.6 dB | ac, tt, 10 samples | schematic |
| rej_5g25_mc | ≥ 15 dB | −1.6 dB | ac, tt, 10 samples | schematic |
| rej_wlan52_mc | ≥ 8 dB | −1.6 dB | ac, tt, 10 samples | schematic |
| rej_5g25_stretch (stretch) | ≥ 40 dB | 25.7 dB | ac, tt | schematic |
| notch_nf_cost (stretch) | ≤ 0.3 dB | 1.68 dB | noise, tt | schematic |
| startup_state (project) | ≤ 10 mV | 1.1 mV | ramp, tt | schematic |

The mismatch rows give the worst of ten fixed-seed samples, in which the bias block's mismatch moves both notches while the codes stay at 8. Of the rows judged at every corner, function, s11 and startup_state hold at all four corners. The others are not closed yet: the notches move with process and temperature beyond the DAC's range, and at ff_cold the traps oscillate. `signoff/pending` lists each open item with its worst figure and reason.

## Setting up and running

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the `signoff` command on your PATH. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine, because each installs the Python packages first:

```
make demo    # the whole circuit at the typical corner, printing its figures
make test    # what CI runs: pytest on the measurements, then signoff run on every configuration
```

`.ci/run` is the CI entry point. It installs the Python packages (numpy, scipy, scikit-rf, matplotlib, pytest), prints `signoff/pending`, runs `make test` and prints its wall time. A whole `signoff run` took 401 s on 8 cores in CI.

While you design, run one bench at one corner:

```
signoff sim signoff/tafnotch.toml trap --corner tt
```

## Benches

| bench | analysis | figures |
|---|---|---|
| func | three-tone transient: 4 GHz at −60 dBm, 2.44 and 5.25 GHz at −40 dBm | gain_4g_db, sup_2g44_db, sup_5g25_db |
| ac | .ac 1 to 8 GHz | gain_min_db, rej_*, the codes, supply current |
| noise | .noise, and a copy without the traps | nf_4g_db, notch_nf_db |
| sp | .sp at RFIN | s11_max_db |
| compress | .ac, then transients at −29, −26 and −23 dBm | gain_dev_db, node D and trap port swing |
| stab | .sp with port 2 at OUT's own DC level, 64 code states | k_min, supply current, port 2 current |
| kick | current kicks into node D and each trap port, 64 code states | ring_pp_mv |
| ramp | VDD ramped from 0 in 20 ns, codes 0/0 and 15/15 | ring_pp_mv, op_dev_mv |
| power | transient at codes 15/15 | power_mw |
| stage, trap | block benches | gain path operating point, gain and NF; trap L, C, Q, f0 at all 16 codes, device margins |

Every bench drives RFIN from 50 ohm, loads OUT with the mixer-input model, feeds IREF from a current source with 200 kohm in parallel, and sets the code pins through 1 kohm. Noise figure is referred to a 290 K source at every corner: the source resistor is noiseless and its 290 K noise is added in the measurement (`model/measure.py`). Gain is the voltage at OUT over the source's available voltage.

## Layout of the project

| folder | holds |
|---|---|
| ip/ | one subcircuit a file, the top `tafnotch` included |
| benches/ | ngspice decks and the shared harness |
| model/ | the measurements and the bench figures (Python) |
| signoff/ | `tafnotch.toml`, the locked limits it includes, `pending` |
| tests/ | pytest on the measurements; `tests/cases/` holds their decks |
| doc/ | `design_review.rst` and a note for each design failure in `doc/notes/` |
