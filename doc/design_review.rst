Design review
=============

The plan was reviewed against the specification before any circuit existed, and
again by a second reading that found cases 13 to 16. Every case below was worked on
paper in the plan's terms, without simulation. The last column names the bench or test that covers the
case in this project, or says that it is not covered yet and why. Cases that are not
covered yet stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The reference's active inductor needs about 1.5 V of stack at ss_cold. At
       1.08 V its loop settles with the gm device off, no notch forms, and a quiet
       ramp still passes.
     - fails every rejection row
     - A complementary gyrator: a cascoded NMOS transconductor, a feedback
       resistor that carries a level-shift current so the cascode fits, and a PMOS
       transconductor whose NMOS mirror returns the current to the port. At tt every
       signal device has at least 83 mV above vdsat. At ss_cold ai24 keeps 80 mV
       and ai52 does not (xm4 falls into triode), so the case stays open for ai52.
     - ``trap24`` and ``trap52`` benches: current and vds - vdsat of each device,
       smallest margin, run at tt (``make test``) and at every corner outside CI
       (``make traps``); the ``rej_*`` rows; the ``startup_state`` row.
       ``trap_budgets`` on the pending list.
   * - 2
     - At -23 dBm and 4 GHz the trap ports swing 230 to 350 mV, far past a plain
       gyrator's linear range, so L grows and the notch moves into the band.
     - fails compression
     - Active inductor linear to 0.4 V peak; blockers at -40 dBm in ``func``. Not
       met yet: at tt the ports swing 120 to 210 mV from -29 to -23 dBm, gain falls
       by 2.6 dB, and the 5.25 GHz tone in ``func`` is not suppressed.
     - ``compress`` bench: gain and port swing at -29, -26 and -23 dBm; ``func``
       bench ``sup_2g44_db`` and ``sup_5g25_db``. The notch depth against blocker
       level (``make sweep``) is not built yet. ``trap_budgets`` on the pending
       list.
   * - 3
     - One series resonator cannot give 6 dB of extra rejection at 2.44 GHz within
       the NF budget, because the stage's gain rises as fT/f below the band.
     - NF at ss_hot
     - One series resonator, 0 dB net at 2.44 GHz; the traps carry the rejection.
     - ``stage`` bench: match loss at 4 GHz and gain at 2.44 GHz relative to
       4 GHz; ``ac`` and ``noise`` benches.
   * - 4
     - Small active inductors load the band edges (5 nH costs 9 to 12 dB).
     - gain row
     - X0 of trap52 at least 4.5 R_D, X0 of trap24 0.535 of that.
     - ``trap24`` and ``trap52`` benches: L, C and port capacitance; ``ac`` bench
       ``gain_min_db``.
   * - 5
     - 5.15 to 5.35 GHz rejection against 4.8 GHz gain with the notch off centre.
     - gain or rej_wlan52_mc
     - Total notch offset within 2 %; gain at 4 GHz at least 18 dB (tt).
     - ``gain``, ``rej_wlan52`` and ``rej_wlan52_mc`` rows.
   * - 6
     - A 4-bit DAC cannot cover 25 % of spread with 3.5 % steps.
     - trim range
     - Spread before trim at most 15 %; range at least 17 % with steps of at most
       2.4 %.
     - ``trap24`` and ``trap52`` benches: f0 at all 16 codes, largest step and
       range.
   * - 7
     - The active inductors add 0.6 to 1.1 dB of NF.
     - 0.3 dB line
     - NF budget of 0.8 dB for the notch; the 0.3 dB stretch row stays.
     - ``noise`` bench ``notch_nf_db``.
   * - 8
     - Rollett K cannot see an oscillation inside a trap.
     - stability bench blind
     - Current kicks into node D and each trap at all 64 code states.
     - ``kick`` bench, ``stability_kick`` row.
   * - 9
     - A trim search on separate block decks draws other mismatch than the whole
       circuit.
     - mismatch rows
     - Codes are picked on nominal models; each sample keeps the corner's codes.
     - The trimmed benches (``func``, ``ac``, ``noise``, ``sp``, ``compress``,
       ``midcode``) print ``code24`` and ``code52``; each mismatch sample runs the
       pick on the corner's nominal models. ``tests/test_pick.py``.
   * - 10
     - An .sp port at 0 V on OUT pulls 9 mA through the follower.
     - stab bench
     - Port 2 is set to OUT's own DC level.
     - ``stab`` bench prints its supply current and port 2's DC current beside the
       ``ac`` bench's supply current; both agree at all four corners.
   * - 11
     - ngspice takes the source resistor's noise at the corner temperature.
     - NF bench
     - The source resistor is noiseless in every bench, and its 290 K noise is
       added in the measurement. A resistor's own temp= cannot be used, because
       ngspice 45 takes it relative to TNOM.
     - ``tests/test_measure.py``: a 3 dB pad at 85 C reads 3.49 dB; the temp= case
       stays in as a listed miss.
   * - 12
     - Long ramp transients over four code sets take about 80 CPU-minutes.
     - CI time
     - Ramp at codes 0/0 and 15/15 only, TMAX 10 ps.
     - ``.ci/run`` prints its wall time, and ``make test`` the time of pytest and
       of each ``signoff run``.
   * - 13
     - The 4-bit trim steps are too coarse: a die between two codes is 1.5 % off,
       plus 0.9 % mismatch, which leaves trap52 near 13 dB.
     - rejection on dies between codes
     - Not fixed yet. A coarse range pin per trap changes the IP's pins and needs its
       own review.
     - ``midcode`` bench: a bench-side capacitance at each inductor port moves
       both notches about half a step off the code grid, the pick runs, and the
       ``midcode_*`` rows hold the rejection limits.
   * - 14
     - A plain mirror of a fixed IREF lets f0 follow mobility and cap_cmim, a
       spread of 1.53 across the corners against the DAC's 1.41.
     - notch outside the trim range
     - A constant-gm trap reference (``trapref``) feeds both DACs. It holds gm near
       1/R, and the corners move rppd and cap_cmim with the MOS corner, so f0 at
       code 8 still spreads about -23 to +22 % (note "f0 spread over corners is not
       held by the reference").
     - ``trap24`` and ``trap52`` benches f0 at each corner (``make traps``); the
       ``ref`` bench. Listed under ``trap_budgets``.
   * - 15
     - Wires between blocks lose their load once the leaves are drawn, so the notch
       is signed off too high.
     - notch position
     - The level cells carry their own ``cparasitic`` loads (node D, G, OUT, the
       trap references, each trap's cap-to-inductor net and IT).
     - ``ac`` bench on the netlists that carry them.
   * - 16
     - The ramp bench passes a circuit that powers up dead, because a flat node
       does not ring.
     - start-up
     - The ramp bench also compares every node's mean in the last 20 ns with the
       operating point.
     - ``startup_state`` row: ``ramp.op_dev_mv`` at most 10 mV.

Review of the first circuit
---------------------------

The first circuit was re-run and read against the plan, and each case below was
measured on it (schematic, codes 8/8). The plan carries the fix of each as a
budget.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Gear integration at a 10 ps step damps a trap's ring: the three-tone
       transient read 9.0 dB of 5.25 GHz suppression where a 2 ps step read 25.4 dB.
     - func, kick, ramp
     - ``func``, ``kick`` and ``ramp`` integrate trapezoidally; ``compress`` keeps
       Gear at a 2 ps step. Each step and settling time was checked once by halving
       the step and doubling the settling (runs below).
     - The step checks below; ``compress_reference`` row.
   * - 18
     - Under -40 dBm blockers the 5.25 GHz notch collapses (0.5 dB of suppression
       against 25.7 dB from .ac) and the wanted tone loses 2 dB.
     - the IP's purpose; compression
     - Linear-range budget at the inductor port; project rows on blocker
       suppression and desense.
     - ``func`` bench: ``blocker_2g44``, ``blocker_5g25`` and ``desense`` rows;
       the ``trap24_swing`` and ``trap52_swing`` benches print f0 and L against
       port swing.
   * - 19
     - Trap loss is the difference of two large terms and turns negative at
       ff_cold.
     - stability, kick, start-up, rejection
     - Loss inside a window at every corner, code and supply end; the lag
       cancelled only by a term that tracks it.
     - Trap benches: loss at f0 against the window at all 16 codes; ``stab``,
       ``kick`` and ``ramp``.
   * - 20
     - f0 before trim spreads far beyond the DAC's range.
     - rejection at the corners
     - Trap reference that holds the inductors' gm; the trim pick.
     - Trap benches at every corner; the ``ref`` bench; the trimmed benches print
       their codes.
   * - 21
     - Mismatch in the shared bias chain moves both notches by 11 to 13 %.
     - mismatch rows
     - Long, wide, high-overdrive copies through the whole chain.
     - ``trap24_sigma`` and ``trap52_sigma`` rows (30 samples); the ``rej_*_mc``
       rows.
   * - 22
     - The notch adds 1.7 dB of NF at tt and 3.1 dB at ss_hot.
     - nf at ss_hot
     - Budget of 0.8 dB for the notch at every corner.
     - ``noise`` bench ``notch_nf_db``.
   * - 23
     - A gain peak at 5.7 GHz stands 3.6 dB above the 4 GHz gain, in the
       5.725 to 5.875 GHz WLAN band.
     - amplifies an interferer
     - The peak from 5.5 to 6.0 GHz must stay below the 4 GHz gain.
     - ``ac`` bench ``rej_above_db``, project row ``rej_above``; ``tilt_db`` is
       printed.
   * - 24
     - The measurements sat in ``model/``, which the model needs.
     - project layout
     - Measurements in ``measure/``; ``model/`` holds the trim pick.
     - ``tests/test_post.py``, ``tests/test_measure.py``, ``tests/test_pick.py``.
   * - 25
     - Positive-only loss cannot give the depth the rejection rows need, because
       every gyrator has a lag term.
     - rejection rows
     - The loss window (X0/80 to X0/Q_min) in place of positive-only loss.
     - Trap benches, as case 19.
   * - 26
     - A short signal mirror inside the inductor sets f0 through its ratio.
     - mismatch rows
     - f0 rests on DC copies; sigma(f0)/f0 at most 0.3 % at a fixed code.
     - ``trap24_sigma`` and ``trap52_sigma`` rows.
   * - 27
     - A 20 ns supply ramp kicks a self-biased reference on whatever its start-up
       does, so it cannot show start-up.
     - start-up
     - The ramp bench also sweeps the supply from 0 V in a DC sweep, each point
       starting from the last, and compares every node's end value with the
       operating point.
     - ``ramp`` bench ``sweep_dev_mv`` in ``op_dev_mv`` (``startup_state`` row);
       the planted fault with the start-up device open.
   * - 28
     - Compression's small-signal reference came from another analysis.
     - compression
     - One transient with a -50 dBm plateau before the -29, -26 and -23 dBm
       plateaus; the plateau agrees with .ac within 0.2 dB.
     - ``compress`` bench, ``compress_reference`` row; ``tests/test_post.py``.
   * - 29
     - The kick bench at a 2 ps Gear step costs 23 minutes a corner.
     - CI time
     - All 64 states kept, trapezoidal integration at a 3 ps step.
     - ``kick`` bench; the step check below.
   * - 30
     - The kick bench set trapezoidal integration once, and every ``reset``
       restored the header's Gear: a ring of Q 60 in trap52 at ff_cold read
       0.035 mV where it is 3.45 mV.
     - stability_kick at ff_cold
     - The method is set after every reset; ai52's port shunt shortened from
       3.9 to 3.75 um, so the ring is 0.30 mV (note "The kick bench passed on
       Gear's damping").
     - ``kick`` bench, ``stability_kick`` row; the step check below.
   * - 31
     - The pick ranked the rejection rows alone: at ff, -40 C with wcs passives it
       chose codes 15/5 and the least in-band gain fell to -2.9 dB.
     - gain at a crossing
     - The pick ranks the in-band gain's shortfall below 11 dB first, then the
       rejection margins (note "The pick traded in-band gain for rejection").
     - ``tests/test_pick.py`` (a trap whose best-rejection codes notch the band
       edge, with and without the guard); ``make sweep``.
   * - 32
     - The notch tolerance, not the code range alone, bounds every trap budget.
       Ideal traps on the previous node D hold the rows only within 1.05 to 1.35 %
       of their targets at the worst corner, where the present traps would need
       about 4 %.
     - every rejection row at the corners and under mismatch
     - A ``tolerance`` bench on the model gives d_max at the corner for fixed trap
       points, so that half a DAC step plus 3 sigma can be held against it (note
       "Node D: the peaked load and the notch tolerance it leaves").
     - ``tolerance`` bench in ``signoff run``; ``tests/test_tolerance.py``;
       ``make sweep`` writes ``doc/tolerance_scan.md`` and, for each trap's
       reactance, self-resonance and Q on node D as built, ``doc/trap_budget.md``
       (note "Trap budget on node D as built").
   * - 33
     - trap52's loss at its notch exceeds node D's impedance there, and the bench's
       Q divided by the inductor's own reactance.
     - rej_5g25
     - The trap benches print Re Z at f0 beside node D's impedance at f0 without the
       trap, X0 = 1/(w0 C) with C read from the trap's own cap, Q on that X0, the
       reactance slope (w/2) dX/dw and f_self. At f0 the inductor's reactance
       equals the cap's, so the two Q figures are one. With C52 at 3.9 um both
       gave 1301 ohm at tt; the plan's 753 ohm belongs to an earlier, larger C52.
       The loss itself is not mended yet.
     - ``trap24`` and ``trap52`` benches (``rz_ohm_c8``, ``zd_f0_ohm``,
       ``rd_f0_ohm``, ``x0_ohm``, ``q``, ``slope_ohm``, ``f_self_ratio``);
       ``trap_budgets`` on the pending list.
   * - 34
     - The drawn DAC is one row 883 um long, which spreads its units along one
       long gradient and outgrows the rest of the drawn core.
     - layout
     - A two-dimensional common-centroid array with dummies, aspect at most 3:1.
       Drawn as 9 by 13 units, 98 um by 164 um (note "Drawn tuning DAC").
     - ``signoff run signoff/tdac.toml``: DRC, LVS and the ``dac_step`` row on
       the extracted array; its ``area_um2`` figure (16 049 um²).
   * - 35
     - The reference bench's operating point came from ngspice's transient
       fallback, which leaves a self-biased cell wherever the fallback put it. The
       fallback was one point of the supply sweep, at 10 mV at ss_cold, where every
       node is held by leakage, and it put the full-supply on-state in that row.
     - start-up figures of the ref bench
     - vntol of 10 uV for the sweep alone (note "The reference bench's supply
       sweep fell back on a transient operating point").
     - ``ref`` bench at the four corners, ``dc_op_dev_mv``; its log shows no
       transient operating point.
   * - 36
     - A spread of about 13 % does not fit codes 1 to 14 of a 4-bit DAC under
       square-root tuning, and the slow corners sit on its compressed upper codes.
     - every rejection row at the slow corners
     - The target must lie between codes 1 and 14 at every corner and crossing.
       Not met yet: with ideal reference currents on the drawn traps, every hot
       corner needs more current than every cold one, a PTAT current free of the
       resistor corner, which no DC law of the kit's resistors gives (note "Trap
       reference: the current each corner needs").
     - Trap benches (``spare_lo_pct``, ``spare_hi_pct``); ``trap_ref_window``
       bench in ``make sweep`` (``doc/ref_window.md``, tested by
       ``tests/test_ref_window.py``); ``trap_budgets`` on the pending list.
   * - 37
     - The linear range asks for class-A current that the power row cannot hold.
     - power, or compression
     - A current line from the swing. The ``tolerance`` bench prints each ideal
       trap's peak current at 4 GHz for node D's swing at -23 dBm, so the line
       follows the built node; the trap sweeps print each drawn trap's 4 GHz
       current at node D's 0.3 V budget and the margins benches the port sink's DC
       and the draw. The line holds at the on-target codes; the draw of at most
       twice the output current is missed (3.5 to 4.1 times; note "Trap current
       line").
     - ``tolerance`` bench (``trap24_peak_ma``, ``trap52_peak_ma``); ``trap24``
       and ``trap52`` (``ipk4g``), ``trap24_margins`` and ``trap52_margins``
       (``iout``, ``draw_max``); ``trap_budgets`` on the pending list.
   * - 38
     - The relief was booked at no cost to the gain and S11 rows.
     - gain, s11
     - The relief counts only with the traps in place: the load was chosen on the
       whole circuit after the pick, with S11 and the least in-band gain, and the
       ``tolerance`` bench's d_max includes the gain row.
     - ``relief_wlan24`` and ``relief_wlan52`` rows; ``gain`` and ``s11`` rows;
       ``tolerance`` bench.
   * - 39
     - trap52's port cannot hold f_self at twice f0 and a DC feed device of its
       own.
     - f_self, so the loss window
     - A port with no DC feed device of its own. Not built for ai52: nineteen
       forms were tried, and in each the port devices' own conductance (about
       220 uS at tt, G X0^2 near 350 ohm of series loss) or, with it cascoded
       away, the loop's lag alone left the loss far outside the window (note
       "ai52: the port conductance keeps the loss a balance of two large
       terms").
     - ``trap52`` bench (``f_self_ratio``, ``cport_ff``); ``trap_budgets`` on the
       pending list.
   * - 40
     - A loss window that allows Q 80 lets an internal ring outlast the kick's
       window.
     - stability_kick
     - The kick bench judges the inductors' internal modes, with its limit never
       eased; node D holds the trap's own ring to a Q near 11 to 14.
     - ``kick`` bench, ``stability_kick`` row.
   * - 41
     - A peaked load raises node D's in-band swing, and with it the traps'
       current and compression.
     - compression
     - The load's impedance level, not the pair's current, holds node D within
       0.3 V peak at -23 dBm at every corner. The traps still set the compression.
     - ``compress`` bench (``swing_m23_d_mv``, ``gain_dev_db``); ``tolerance``
       bench (``node_d_peak_mv``); ``compression`` on the pending list.
   * - 42
     - The peaked node D damps the traps' loop modes less than the resistive load
       did: after 11.5 ns the kick left 5.78 mV at ff_cold (trap52, 6.3 GHz, Q near
       77) and 2.37 mV at ss_cold (trap24, 1.95 GHz).
     - stability_kick
     - The kick runs 21.5 ns after the kick, as the plan allows, with its limit
       kept; the rings decay as the circuit's own. Damping them at node D or with
       the port shunts cost the relief or a rejection row (note "The kick rings
       longer on the peaked node D").
     - ``kick`` bench, ``stability_kick`` row; the step check below.
   * - 43
     - Codes picked once at one temperature and supply, then held while either
       moves, can miss the in-band gain row and the rejection rows.
     - gain, rejection rows
     - The README and the datasheet say that the codes hold only where they were
       picked, and must be picked again.
     - No run: a statement of use.
   * - 44
     - At 1.32 V, -40 C, tt and ss, trap52's notch loss went negative.
     - stability
     - ai52's port loss follows supply and temperature. trap24's kick ring at
       ss stays open.
     - ``*_hv_cold`` rows; ``make stability``.
   * - 45
     - At 1.08 V, -40 C, tt, trap52's codes all lay below 5.15 GHz.
     - rej_wlan52
     - Not fixed: of five recorded forms, each that met it broke a row or worsened
       a listed miss at another corner by more than 0.1 dB.
     - ``rej_wlan52_lv_cold`` row, on the pending list.

Transient step checks
---------------------

Each transient bench was run once with its step halved and once with its settling
time doubled, beside the run it checks, on copies of the decks. func, compress and
ramp were run at tt on the schematic of every block, before the inductors and the
DAC were drawn, with the codes the pick chose (9/9) (``signoff sim
signoff/tafnotch.toml func compress ramp --corner tt --samples 0``). kick was run
at ff_cold, where its ring is largest, with the drawn leaves extracted: first the
64 states of the deck as it then was, then the worst state (codes 0/15) alone.

.. list-table::
   :header-rows: 1
   :widths: 12 30 16 16 16

   * - Bench
     - Figure
     - As run
     - Step halved
     - Settling doubled
   * - func
     - gain_4g_db / sup_2g44_db / sup_5g25_db / desense_db
     - 16.896 / 13.367 / 2.441 / 1.856
     - 16.893 / 13.419 / 2.636 / 1.858
     - 16.897 / 13.368 / 2.442 / 1.855
   * - compress
     - gain_dev_db / ref_dev_db
     - 2.821 / 0.0003
     - 2.813 / 0.006
     - 2.821 / 0.0003
   * - ramp
     - ring_pp_mv / ramp_dev_mv (fast ramp)
     - 0.00004 / 0.0002
     - 0.00004 / 0.0002
     - 0.0000003 / 0.000001 (codes 0/0; the 15/15 run did not finish)
   * - ramp at ff_cold, drawn leaves, 100 ps fast-ramp step (as committed)
     - ring_pp_mv / op_dev_mv
     - 0.0000495 / 0.000252
     - 0.0000496 / 0.000252 (50 ps)
     - not run
   * - compress at tt, schematic, peaked node D, codes 1/0 from the pick (as committed)
     - gain_dev_db / ref_dev_db
     - 1.522 / 0.008
     - 1.507 / 0.003 (0.5 ps)
     - 1.522 / 0.009 (10 ns)
   * - kick, 64 states, Gear after reset (old deck)
     - ring_pp_mv
     - 0.035
     - 1.81
     - 0.00001
   * - kick, codes 0/15, ai52 shunt 3.9 um
     - ring_pp_mv
     - 3.90 (trapezoidal, 5 ps)
     - 3.51 (2.5 ps); 3.45 (1.25 ps)
     - not run
   * - kick, codes 0/15, ai52 shunt 3.75 um (previous node D)
     - ring_pp_mv
     - 0.288 (trapezoidal, 3 ps)
     - 0.265 (1.5 ps)
     - 0.00066 (23 ns)
   * - kick at ff_cold, codes 15/15, peaked node D, 25 ns (as committed)
     - ring_pp_mv
     - 0.447 (trapezoidal, 3 ps)
     - 0.421 (1.5 ps)
     - 0.002 (47 ns)
   * - kick at ss_cold, codes 12/15, peaked node D, 25 ns (as committed)
     - ring_pp_mv
     - 0.078
     - 0.077 (1.5 ps)
     - 0.000 (47 ns)

The halved ``func`` step was 1.25 ps against 2.5 ps, ``compress`` 0.5 ps against
1 ps and ``ramp`` 25 ps against 50 ps on the fast ramp and 10 ns against 20 ns on
the slow one. The doubled settling was 40 ns against 20 ns before the ``func``
window, 10 ns against 5 ns before each ``compress`` plateau's window, 3 us against
1.5 us after the fast ramp and 2 us against 1 us after the slow ramp, and 23 ns
against 11.5 ns between the kick and its window. The fast ramp's step was later raised to 100 ps, which halves the
ramp bench's time, and checked again at ff_cold with the drawn leaves against
50 ps. Every func, compress and ramp
figure moved by less than 0.2 dB, the largest being the 5.25 GHz suppression in
``func`` with the step halved (0.195 dB).
The compress check was run again on the peaked node D (``signoff sim
signoff/tafnotch.toml compress --corner tt --samples 0 --schematic``, then the deck
copied with its step or its settling changed): its figure moved by 0.015 dB.

The kick check showed that the old deck ran on Gear (case 30): halving its step
moved the figure fiftyfold. With trapezoidal integration a 4 ps step read 0.301 mV
against 0.268 mV at 2 ps, 12 % apart, so the deck uses 3 ps, which moves by 8.8 %
when halved (5.8 % on the peaked node D's worst state, 25 ns); the coarser step reads high, because its phase error slows the decay. A kick ring that decays is expected to fall when the
settling is doubled, so for ``kick`` the settling check shows only that the ring
decays and is not sustained; the step check is the one that must hold.

Runs that cover the cases
-------------------------

Unless a row says otherwise, the figures below come from ``signoff run
signoff/tafnotch.toml`` in the CI run of the results table (README), with gm_pair,
ai24, ai52 and tdac drawn and extracted
(capacitance only) and every other block from its schematic, after the trim pick
at each corner. Block-bench figures come from ``make blocks`` (tt, schematic) and
the crossings from ``make sweep`` (``doc/crossings.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 24 50

   * - #
     - Run
     - Result
   * - 1
     - ``ref`` bench at tt; ``make sweep`` at the crossings
     - The trap reference and DACs keep every device 41 mV or more above vdsat at
       tt, but fall 32 to 127 mV short at four of the five crossings
       (``vmargin_min_mv``). Listed under ``trap_budgets``.
   * - 2, 18
     - ``compress`` and ``func``
     - gain_dev_db 1.50 / 0.97 / 1.24 / 1.26 dB (tt / ss_hot / ss_cold /
       ff_cold), with node D at 229 / 211 / 235 / 240 mV peak at -23 dBm.
       Suppression of -40 dBm blockers at 2.44 GHz 9.8 to 15.8 dB and at 5.25 GHz
       7.0 to 9.4 dB; desense 0.25 to 1.09 dB. ``make sweep`` records the
       suppression from -60 to -20 dBm (``doc/blocker_sweep.md``).
   * - 8
     - ``kick``, 64 states
     - ring_pp_mv 0.0002 / 0.0009 / 0.082 / 0.447 mV at 21.5 ns after the kick,
       the last at codes 15/15 on trap52's integrating node (cases 30 and 42).
   * - 10, 19
     - ``stab``, 64 states
     - k_min 19.3 / 28.6 / 26.7 / 14.4. With both port shunts sized for ff_cold the
       traps keep positive loss there (notes "Traps retuned on the drawn leaves" and
       "The kick bench passed on Gear's damping").
   * - 7, 22
     - ``noise``
     - nf_4g_db 3.47 / 3.92 / 2.88 / 2.72 dB; the notch adds 0.89 to 1.16 dB
       against the budget of 0.8 dB.
   * - 20
     - ``ac`` after the pick
     - Codes 8/9, 15/15, 15/0 and 4/4. rej_2g44 21.3 / 12.4 / 10.6 / 24.5 dB and
       rej_5g25 10.7 / 9.4 / 9.8 / 10.0 dB: the codes cannot bring the notches back
       at the slow corners, and trap52's shunt leaves Q near 5 at tt. rej_wlan24
       (10.1 dB at worst) and rej_wlan52 (8.6 dB at worst) are met at every corner
       since the peaked load.
   * - 23
     - ``ac``
     - rej_above_db 10.0 / 11.1 / 11.5 / 8.5 dB, met at every corner.
   * - 13
     - ``midcode``
     - midcode_2g44 21.0 / 12.0 / 10.4 / 23.8 dB and midcode_5g25 10.8 / 9.4 /
       9.8 / 10.1 dB, close to the on-grid figures, because the traps' misses come
       from the spread and the loss rather than the step.
   * - 16
     - ``ramp``
     - op_dev_mv 0.0002 / 0.014 / 0.0009 / 0.0003 mV. The measurement leaves out
       nets without a DC path: the extraction gives each rppd body and one piece of the
       DAC a node tied to ground only through 1e15 ohm, 8 in the whole circuit,
       whose level after a ramp is arbitrary (332 mV at tt).
   * - 27
     - ``ref`` bench, slow ramp, and the planted fault
     - ref_op_dev_mv 0.0005 mV at every corner. With the start-up device open the
       reference stays off at ss_cold (1072 mV) and ff_cold (1310 mV), and the
       fault ``startup_device_open`` is caught on ``ref_startup_state``.
   * - 15
     - Drawn leaves
     - The drawn tdac puts 57 fF on IT, and the drawn inductors 6 to 12 fF on each
       signal net, against wire-load estimates of 1 to 3 fF (notes "Drawn tuning
       DAC" and "Drawn active inductors"). The trap caps and port shunts were retuned
       on the extracted leaves.
   * - crossings, 31
     - ``make sweep``
     - With the peaked node D and the two-dimensional DAC, rej_5g25 is missed at
       every crossing, rej_2g44 at four of five, rej_wlan52 at three of five and
       rej_wlan24 at two crossings. At ff, -40 C with wcs
       passives the pick once chose codes 15/5, which left the least in-band gain
       at -2.9 dB; with the gain ranked first it keeps at least 11.1 dB at every
       crossing (``doc/crossings.md``). At ff, 1.32 V, 85 C, which the record
       does not run, rej_wlan24 and rej_wlan52 are missed as well, and by more:
       trap24's notch at code 0 lies above 2.48 GHz and trap52 forms no notch at
       any code.
   * - faults
     - ``signoff run`` faults check
     - Both planted circuit faults are caught: ``startup_device_open`` on
       ``ref_startup_state`` and ``trap24_dac_bits_swapped`` on
       ``trap24_monotonic`` (least step -8.6 to -11.6 % over the corners, from a
       run with the patch applied). With the same patch and the previous node D load, the ``model`` bench at tt
       puts trap24's notch at code 8 at 2.286 GHz (2.447 GHz without it) and at
       code 4 at 2.447 GHz, so the model's notch against code turns back between
       codes 7 and 8, and its pick moves from 8/9 to 11/9 (``signoff sim
       signoff/tafnotch.toml model --corner tt`` on a patched copy).
   * - model
     - ``model`` bench
     - gain_err_db 0.066 / 0.084 / 0.054 / 0.022 dB against the limit of 1 dB;
       nf_err_db 0.012 / 0.016 / 0.008 / 0.010 dB.
   * - 32, 37, 38
     - ``tolerance`` and ``relief`` benches
     - With ideal traps of X0 265 / 767 ohm (Q 20 to 40, f_self twice f0) the
       peaked node misses the in-band gain row with both notches on target at tt,
       ss_hot and ss_cold (least in-band gain 9.7 / 8.3 / 9.4 dB), so d_max reads
       0 there and 0.10 % at ff_cold; the
       previous load gave 1.05 / 1.25 / 1.35 % at Q 20 / 30 / 40 at its worst
       corner. The ideal traps carry 0.32 / 0.53 mA peak at 4 GHz at tt for node D's
       262 mV at -23 dBm. Without traps the circuit holds 2.40 to 2.48 GHz 8.7 dB
       and 5.15 to 5.35 GHz 5.5 dB below its 4 GHz gain at the worst corner.
   * - 33
     - ``trap24`` and ``trap52`` benches at tt, ss_cold and ff_cold, before C52's
       last retune
     - trap52 at code 8, tt: Re Z 273 ohm against node D's 253 ohm, X0 1301 ohm,
       Q 4.8, slope 3.6 X0, f_self 1.17 f0. trap24: Re Z 17.7 ohm against 101 ohm,
       X0 337 ohm, Q 19, slope 1.4 X0, f_self 1.88 f0. A plain series RLC in place
       of either trap, in a scratch copy of the bench, gave the expected X0, Q,
       a slope of X0 and no f_self.
   * - 35
     - ``ref`` bench at the four corners and 30 samples at tt
     - No sweep point falls back on a transient operating point. dc_op_dev_mv and
       the reference currents did not move; ref_chain_24 0.0040 and ref_chain_52
       0.0053.
   * - 36
     - ``trap_ref_window`` at the four corners and five crossings
     - trap24's target lies inside codes 1 to 14 for 44 to 64 uA at tt, at least
       71.5 uA at ss_hot, 44 to 64 uA at ss_cold and 35 to 50.5 uA at ff_cold; the
       trap reference gives 51.2 / 51.1 / 32.0 / 45.5 uA, 9.8 % short at ss_hot and
       18.1 % at ss_cold. A fixed current or any mix of it with the reference leaves
       ss_hot 9.7 % short. trap52 forms no notch at the slow corners at any current
       from 25 to 90 uA (``doc/ref_window.md``).
   * - 37
     - ``trap24``, ``trap52`` (drawn) and the margins benches (schematic) at the
       four corners
     - Port sink DC over the 4 GHz peak current at node D's 0.3 V: trap24 1.30 at
       tt (code 8) and 0.91 to 4.5 at ff_cold around its code 4; trap52 1.82 at tt
       and 1.36 to 2.04 at ff_cold. Draw over output current 4.0 to 4.1 (trap24)
       and 3.6 to 3.7 (trap52) against 2.
   * - 41
     - ``compress`` bench, and copies of it with traps taken out (tt)
     - Without traps the gain drops 0.13 dB at -23 dBm; with trap24 alone 1.04 dB,
       with trap52 alone 0.60 dB (note "Compression with the peaked node D").
