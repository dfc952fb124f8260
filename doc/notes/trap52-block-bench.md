# trap52 block testbench

Three testbenches simulate trap52 alone at node D, with node D built from the real gain stage, follower and mixer-input model, the way the top level presents it (benches/trap_node.sp). The input match sees a 50 ohm source, and trap24 is left out. IR52 comes from an instance of the bias block, fed from a 100 uA IREF with 200 kohm in parallel, as in benches/harness.sp. The code pins are driven through 1 kohm.

| testbench | measurement |
|---|---|
| benches/trap52.sp | .ac sweep over the 16 codes (about 25 s) |
| benches/trap52_swing.sp | linear range at code 8 from sine transients (10 to 30 minutes with the committed ai52, because its port collapses under swing and the large levels then need many small steps) |
| benches/trap52_margins.sp | operating point, currents, device margins and the current line at codes 0, 8 and 15 (schematic only; note "Trap current line") |

Run them from the project root:

    signoff sim signoff/tafnotch.toml trap52 --corner tt -j 2
    signoff sim signoff/tafnotch.toml trap52 --corner ss_cold --at vdd=1.08,1.32 -j 2
    signoff sim signoff/tafnotch.toml trap52 --corner tt --samples 30 -j 2
    signoff sim signoff/tafnotch.toml trap52_swing trap52_margins --corner tt --schematic

CI and the mismatch row run the sweep alone; `make traps` runs all three at the four corners.

## What it does

1. The margins testbench: operating point at codes 0, 8 and 15: supply current of the trap (its DAC included), IR52, and the current and vds − vdsat of every device in ai52. vdsat is PSP's vdss at the operating point.
2. The sweep: an .ac sweep from 0.3 to 30 GHz at each of the 16 codes, with a 1 A probe current into D and a 0 V source in series with the trap. The notch is the first rising zero of the trap's reactance. When there is none, `notch_found_cK = 0` is printed and the run goes on to the next code.
3. The swing testbench: the linear range at code 8. It reads f0, X0 and the drive ratio from one sweep of the trap at D, then a second trap52 with its own bias block is driven at its D pin from a sine source through 150 ohm, which stands in for R_D. The fundamentals of the port voltage, the trap voltage and the trap current are taken over eight whole cycles after 5 ns of settling. Each level is run twice, and the second run scales the drive to the swing the first one reached. The step is 1/200 of a period at f0 and 1/100 at 4 GHz. The judged level (150 mV at f0, 250 mV at 4 GHz) is run again with the step halved and with the settling doubled.

X0 is 1/(ω0·C), with C read from the voltage across the trap cap and the trap current at f0, so the bench takes the capacitance from the same netlist as the whole circuit. Because f0 is where the trap's reactance is zero, the inductor's reactance at f0 equals X0, its own resonance included, and Q = X0/Re Z is the Q that the loss window is written in. How much the self-resonance sharpens the notch shows in the reactance slope (ω/2)·dX/dω at f0. It is X0 for a plain series LC and 4/3·X0 with f_self = 2·f0. The slope comes from ngspice's deriv on the sweep. f_self is where the port's reactance falls through zero above f0. It is found as the port's susceptance rising through zero, which passes zero smoothly where a nearly lossless pole makes the reactance jump between two points.

A failed meas of a figure at f0 is an ngspice error, which voids the run. A missing self-resonance below 30 GHz is printed as `f_self_found_cK = 0`.

The f0 shift under swing is read from the trap's reactance at the small-signal f0, as −ΔX/(2·X0). This avoids a frequency search in the transient.

## Figures

| figure | meaning |
|---|---|
| notch_found_cK, f0_ghz_cK | notch found (1/0) and its frequency at code K |
| rz_ohm_cK, x0_ohm_cK, q_cK | Re Z of the trap at f0, X0 = 1/(ω0·C), Q = X0/Re Z |
| zd_ohm_cK, rd_ohm_cK | magnitude and real part of node D's impedance at f0 without the trap |
| slope_ohm_cK | reactance slope (ω/2)·dX/dω of the trap at f0 |
| f_self_found_cK, f_self_ghz_cK | inductor self-resonance found below 30 GHz (1/0), and its frequency |
| depth_db_cK | notch depth at f0 in node D's voltage, against the same node without the trap |
| re_d_min_cK, re_n_min_cK | least real part of node D from 0.5 to 15 GHz, with and without the trap |
| peak_db_cK | largest node impedance from 5.5 to 6.0 GHz, relative to 4 GHz |
| idd_ma_cK, ir52_ua_cK | trap supply current and IR52 at codes 0, 8, 15 |
| id_DEV_ua_cK, vm_DEV_mv_cK | current and vds − vdsat of each ai52 device at codes 0, 8, 15 |
| l_nh, c_ff, x0_ohm, rz_ohm, q | inductance, trap capacitance, X0, Re Z and Q at code 8 |
| zd_f0_ohm, rd_f0_ohm, slope_ohm, slope_ratio | node D without the trap and the reactance slope at code 8, and the slope over X0 |
| win_lo_ohm, win_hi_ohm | the loss window X0/80 and X0/Q_min at code 8 |
| f_self_found, f_self_ghz, f_self_ratio, cport_ff | inductor self-resonance at code 8, f_self/f0, and the port capacitance that sets it with the inductance below the self-resonance |
| r_d_5g25_ohm | real part of node D without the trap at 5.25 GHz |
| notch_found_all, vm_min_mv, re_d_min, peak_db_max | counts and extremes over all codes |
| step_max_pct, step_min_pct | largest and least f0 step between adjacent codes |
| range_lo_pct, range_hi_pct | f0 at codes 0 and 15 against code 8 |
| f0_err_c8_pct | f0 at code 8 against 5.25 GHz |
| spare_lo_pct, spare_hi_pct | 5.25 GHz against f0 at code 1, and f0 at code 14 against 5.25 GHz; both must be positive |
| q_min, q_max | least and largest Q over the codes |
| lin_f0_va_mv_aN, lin_f0_l_nh_aN, lin_f0_ldev_pct_aN, lin_f0_fdev_pct_aN | swing reached, L, L change and f0 shift at f0, for target N mV |
| lin_4g_va_mv_aN, lin_4g_l_nh_aN, lin_4g_ldev_pct_aN | the same at 4 GHz |
| lin_f0_step_pct, lin_f0_settle_pct, lin_4g_step_pct, lin_4g_settle_pct | change of the judged figure with the step halved and with the settling doubled |

The step, range and Q summaries are printed only when a notch is found at every code.

## Q_min

The loss window's upper limit is X0/Q_min with Q_min = 30. Node D without the trap reads about 300 ohm real at 5.25 GHz on this bench (r_d_5g25_ohm, tt). The rejection rows need 15 dB at 5.25 GHz, so 3 dB to spare is 18 dB. The worst offset is half the largest step (1.2 %) plus 3σ of mismatch (0.9 %), so the trap's reactance there is 2 · X0 · 2.1 % ≈ 32 ohm at X0 = 760 ohm. Then |Z_trap| must stay below 300/6.9 ≈ 44 ohm, which leaves Re Z ≤ 26 ohm, or Q ≥ 29. The band row (8 dB across 5.15 to 5.35 GHz, 11 dB with the spare) asks for less, Q ≥ 8.

Note that Q_min rests on R_D at 5.25 GHz. In the whole circuit trap24 is present and inductive there, which lowers that resistance. At 200 ohm the same rejection needs Q ≥ 36 at the trim residual alone, and no Q at all meets it with the mismatch offset added. Check r_d_5g25 against the ac bench before you relax the window.

## Known limits

Node D without any trap has a negative real part near 11 GHz on this bench (re_n_min_cK, about −6 ohm at tt). It comes from the gain stage and the follower, not from trap52, so re_d_min cannot be positive whatever the trap does.

The 5.5 to 6.0 GHz peak is measured without trap24, so it reads higher than in the whole circuit.
