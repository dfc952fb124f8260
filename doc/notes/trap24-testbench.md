# trap24 block testbench

Three testbenches hold trap24 alone at node D, with node D built as the gain stage presents it (benches/trap_node.sp): the input match with a quiet 50 ohm source, the gain stage, the follower with the mixer-input model and the level wire loads. trap52 is not placed. IR24 comes from an instance of the bias block, fed with 100 uA through 200 kohm as in the harness, and a diode stands in for trap52's DAC reference on IR52. Each testbench is one measurement:

| testbench | measurement | time |
|---|---|---|
| benches/trap24.sp | small-signal sweep over the 16 codes | about 10 s |
| benches/trap24_swing.sp | swing transients on an inductor copy at the nominal code | about 5 minutes |
| benches/trap24_margins.sp | operating point, currents, device margins and the current line at codes 0, nominal and 15 (schematic only; note "Trap current line") | a few seconds |

Run them from the project root:

    signoff sim signoff/tafnotch.toml trap24 --corner tt -j 2
    signoff sim signoff/tafnotch.toml trap24_swing --corner tt
    signoff sim signoff/tafnotch.toml trap24_margins --corner tt --schematic

Add `--at vdd=1.08,1.32` for both supply ends at a corner. CI and the mismatch rows run the sweep alone; `make traps` runs all three at the four corners. The parameters `code_nom` (default 8, all three testbenches) and `qmin` (default 30, the sweep) can be set the same way.

## Sweep over the codes

A 1 A AC current is injected into D and a 0 V source between D and the trap reads the trap current. For every code the sweep runs from 0.3 to 30 GHz at 400 points a decade. The notch is the first rise of the trap reactance through zero. A step of more than 200 ohm between two points is taken as the inductor's self-resonance, not as a notch. When no notch is found the bench prints `notch_found_cN = 0` and goes on with the next code. The step and range figures are printed only when all 16 codes have a notch. The node impedance without the trap is computed from the node and trap impedances (Y_D - Y_trap), so the droop and suppression figures need no second circuit.

X0 is 1/(ω0·C), with C read from the voltage across the trap cap and the trap current at f0, so no cap size is typed into the bench. At f0 the trap's reactance is zero, so the inductor's reactance there equals X0, its own resonance included, and Q = X0/Re Z is the Q that the loss window is written in. The reactance slope (ω/2)·dX/dω at f0 comes from ngspice's deriv on the sweep. It is X0 for a plain series LC and 4/3·X0 with f_self = 2·f0. f_self is the first point above f0 where the port's reactance falls through zero, found as the port's susceptance rising through zero, which stays smooth where a nearly lossless pole makes the reactance jump. When there is none below 30 GHz, `f_self_found_cN = 0` is printed.

## Swing transients

The swing testbench first reads f0, the reactance slope and the trap cap's reactance at the nominal code from one sweep of the trap at D. An inductor copy (its own bias block, tdac and ai24) is driven at its port through 10 pF by a sine source. The fundamentals of the port voltage and current come from a Fourier sum over whole cycles in a 4 ns window after 10 ns of settling. The notch shift at a swing is the trap reactance left at the small-signal f0 (the copy's reactance plus the trap cap's), divided by the slope of the trap reactance at f0 from the sweep. The step is 4 ps. The 150 mV case is repeated with 2 ps and with 20 ns of settling, and the differences are printed.

## Figures

| figure | meaning |
|---|---|
| `qmin`, `f0_target_ghz` | settings: the Q that the loss window's upper edge uses, and 2.44 GHz |
| `notch_found_cN` | 1 when code N has a notch in 0.3 to 30 GHz |
| `f0_cN_ghz` | notch frequency at code N |
| `r0_cN_ohm`, `x0_cN_ohm`, `q_cN` | Re Z of the trap at f0, X0 = 1/(ω0·C), and Q = X0/Re Z |
| `zd_cN_ohm`, `rd_cN_ohm` | magnitude and real part of node D's impedance at f0 without the trap |
| `slope_cN_ohm` | reactance slope (ω/2)·dX/dω of the trap at f0 |
| `f_self_found_cN`, `f_self_cN_ghz` | inductor self-resonance found below 30 GHz (1/0), and its frequency |
| `red_min_cN_ohm`, `red_min_cN_ghz` | least real part of node D with the trap, 0.5 to 15 GHz, and where it falls |
| `sup_2g44_cN_db`, `sup_band_cN_db` | suppression of node D by the trap at 2.44 GHz and the least across 2.40 to 2.48 GHz |
| `l_nh`, `c_ff`, `cport_ff` | inductance at f0, trap cap, port capacitance (from the inductor at 19 GHz), nominal code |
| `x0_ohm`, `r0_ohm`, `q` | as above, nominal code |
| `win_lo_ohm`, `win_hi_ohm` | X0/80 and X0/qmin at the nominal code |
| `win_lo_margin_ohm`, `win_hi_margin_ohm` | least of Re Z - X0/80 and of X0/qmin - Re Z over the codes that have a notch |
| `red_min_ohm` | least node real part over every code |
| `ren_min_ohm` | least real part of node D without the trap, 0.5 to 15 GHz |
| `zd_f0_ohm`, `rd_f0_ohm`, `rd_2g44_ohm`, `xd_2g44_ohm` | node D without the trap: magnitude and real part at f0, real and imaginary part at 2.44 GHz |
| `slope_ohm`, `slope_ratio` | reactance slope at f0 and its ratio to X0, nominal code |
| `f_self_found`, `f_self_ghz`, `f_self_ratio` | inductor self-resonance and f_self/f0, nominal code |
| `droop_3g1_db`, `droop_4g_db`, `droop_4g8_db` | change of the node voltage caused by the trap at 3.1, 4.0 and 4.8 GHz, nominal code |
| `notch_codes` | codes that have a notch |
| `step_max_pct`, `step_min_pct` | largest and least f0 step between adjacent codes (a negative least step means f0 is not monotonic) |
| `range_lo_pct`, `range_hi_pct` | f0 at codes 0 and 15 against the target |
| `spare_lo_pct`, `spare_hi_pct` | target over f0 at code 1, and f0 at code 14 over the target, less 1; both must be positive |
| `f0_nom_err_pct`, `code_best`, `f0_best_err_pct` | f0 at the nominal code against the target; the code nearest the target and its error |
| `f0_ghz` | notch frequency at the nominal code, swing testbench |
| `idd_cN_ma`, `ir24_cN_ua` | trap24 supply current (inductor and DAC) and IR24 at codes 0, nominal and 15 |
| `id_DEV_ua`, `id_dac_DEV_ua` | device current at the nominal code |
| `vm_DEV_mv`, `vm_dac_DEV_mv`, `vm_min_mv` | vds - vdsat (PSP's vdss), least over codes 0, nominal and 15; `vm_min_mv` covers the inductor's devices |
| `v_NODE_cN` | DC level of x, g5, y and vc in the inductor at the nominal code |
| `vport_CASE_mv` | port swing reached in a swing case (f20, f75, f150 at the notch; l20, l125, l250 at 4 GHz) |
| `f0_CASE_ghz`, `r0_CASE_ohm`, `df0_CASE_pct` | notch frequency and loss at that swing, and the shift from the 20 mV case |
| `l4g_CASE_nh`, `dl4g_CASE_pct` | inductance at 4 GHz at that swing, and its change from the 20 mV case |
| `f0_step_err_pct`, `r0_step_err_ohm`, `f0_settle_err_pct`, `r0_settle_err_ohm` | change of the 150 mV figures with the step halved and with the settling doubled |

The figures from `idd_cN_ma` down come from the margins testbench, the swing figures from the swing testbench, and the rest from the sweep. The device lists in the margins testbench follow ai24's device names. Update them with the cell. The DAC's base mirror xbm sits below its cascode and ran in triode by design in the earlier tdac, so its margin is printed for reference only.
