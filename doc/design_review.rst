Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got only the
requirements and the plan. Each finding below was shown with a concrete failing case. The table
keeps the case, its severity, the fix taken and the test or run that covers it. "Run" means the
run exists and was made at typ in this project. "Corners" means the covering run exists but its
corner or mismatch result is not yet closed, and "not built" means the covering part is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A 16 LSB code step leaves 16 to 26 % of the step on a small sense capacitor after four
       cycles, and the node integrates to a rail while calibration is idle.
     - blocker
     - P and N are reset to vcm at the start of every trial and while CAL_EN is low, each hold
       capacitor is 2.5 pF (about 3 Csc), and the comparator fires once at the end of the trial.
     - ``cal`` and ``cal_accuracy_mc`` (run at typ, corners open). A calibration after a SLOPE
       change without power-down is not run yet.
   * - DR-2
     - The replica's own offset enters as Vos/dV, near 5 % at the worst of 20 samples.
     - blocker
     - The replica input is chopped between vcm + dV and vcm - dV with the capacitor's reference
       swapped in step, each polarity integrates on its own capacitor, and the comparator decides
       on P - N, so offset and even-order error cancel.
     - ``cal`` prints ``replica_offset_mv`` per sample, ``cal_accuracy_mc`` (20 samples, corners).
   * - DR-3
     - A saturated header over an inverter needs 1.35 V at slow_cold against 1.14 V.
     - blocker
     - The header works in the ohmic region, dropping under 20 mV at typ.
     - gm_neg block bench (``benches/gm_neg_ac.sp``) at slow_cold and slow_hot; every row at
       slow_cold (corners).
   * - DR-4
     - A linear DAC on an external current cannot span 2.4x with a 1.2 % step.
     - blocker
     - ``bias`` is a constant-gm beta multiplier on rppd with a start-up circuit, and ``idac``
       trims 0.7 to 1.4 of it in 64 steps.
     - ``startup`` (run at typ), ``cal`` at every corner with the code away from 0 and 63
       (corners), ``untrimmed_gm`` reported.
   * - DR-5
     - Truncation costs a whole LSB (-1.08 %).
     - serious
     - The replica's threshold sits half an LSB above the target (f Csc Vt/dV = 1.006 times the
       target), so the search rounds.
     - ``cal_accuracy`` (run at typ). The logic bench with cases 0.1 and 0.9 LSB above a code is
       not built.
   * - DR-6
     - 22 uA through a 1.4 kohm ladder tap lowers Vt by 9 %.
     - serious
     - ``vref`` buffers vtp and vtn with feedback loops (output resistance 25 ohm at typ) and
       9.6 pF of decoupling each.
     - ``vref_stability`` (run at typ), ``cal_accuracy`` at slow and fast corners (corners).
   * - DR-7
     - The high-pass at X leaves a 0.9 to 1.0 dB dip a cell when Gm1's gate capacitance is left
       out.
     - serious
     - Each cell is sized with X's capacitance and every output conductance counted:
       Gm1 = (G_A + G_B)(1 + Cx/C_hp), G_X = G_B (C_hp + Cx)/C.
     - ``mag_ripple`` (run at typ).
   * - DR-8
     - A current-source header lets the PMOS follow its gate below 2 to 3 GHz, adding 12 to 16 deg
       of lead at 0.75 GHz.
     - blocker
     - Ohmic header with gmp Ron at most 0.15, so node h stays a signal ground.
     - gm_neg block AC bench (gm flat and phase within 1 deg to 1 GHz), ``filt`` rows.
   * - DR-9
     - The ripple split leaves out Q error, 2.2 dB from four cells at -5 %.
     - serious
     - Q within 2 % at every corner; split Q 0.9 dB, gain ratios 1.3 dB, buffers and loading
       0.5 dB.
     - ``mag_ripple`` (run at typ, corners open).
   * - DR-10
     - Output conductance and device capacitance are not calibrated and move Q and w0 by 3 to 14 %.
     - serious
     - Output conductance at most 10 % of G and device capacitance at most 25 % of the node; the
       pole set is chosen over a Gm scale of 0.90 to 1.10 with per-cell skew.
     - ``gd_swing`` at slow_hot and ``gd_linearity`` at fast_cold (corners), the optimiser's
       robustness test in ``tests/test_poles.py`` (run).
   * - DR-11
     - The top transient at a global 20 ps step takes 25 minutes a corner.
     - serious
     - No deck sets a global step limit, each saves only the nodes it measures, and each bench's
       time is recorded in ``doc/bench_times.rst``.
     - The CI log of every landing.
   * - DR-12
     - At 2 mV sigma the worst of 20 comparator samples passes 5 mV with 22 % probability.
     - minor
     - The comparator is designed for 1.3 mV sigma.
     - ``cmp_offset`` (30 samples, run at typ), ``cal_accuracy_mc``.
   * - DR-13
     - Linearity rises from 14 to 76 ps (95th percentile) under 1 % per-cell skew.
     - blocker
     - ``synth/poles.py`` picks the set for the worst case over common scale and per-cell skew
       with f0 at most 0.85 GHz (33 ps worst, 2.00 ns least swing over its 105 cases).
     - ``tests/test_poles.py`` (run), ``gd_linearity_mc`` and ``mag_ripple_mc`` (10 samples,
       corners).

Second review
-------------

A second reading of the plan and the specification raised three more cases. Each was checked with
the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - With the header dropping at most 60 mV, Vsg,p + Vgs,n is set by VDD, so no code holds gm
       over 1.14 to 1.32 V. The gm_neg block bench with vbp from the idac replica and a fixed
       20 uA reference shows gm 0.230 mS at 1.14 V (vbp at the rail, the replica short of the DAC
       current) and 0.174 mS at 1.32 V (102 mV drop, gmp Ron 1.99), against 0.250 mS at 1.2 V.
     - blocker
     - Open. The header must drop what each corner needs while node h stays a signal ground
       (a regulated source node or pseudo-differential pairs). The case is listed in
       ``signoff/pending`` and waits for the corner work.
     - gm_neg block bench at 1.14 and 1.32 V (run once, outside CI), every row at slow and fast
       corners.
   * - DR-15
     - A pole set with 2.2 ns at nominal falls below 2.0 ns within the Gm error that the
       corners, calibration and mismatch allow (1.94 ns at a scale of 1.064).
     - serious
     - Fixed. ``synth/poles.py`` holds at least 2.0 ns at every scale from 0.90 to 1.10 and every
       skew draw it covers (2.48 ns at nominal), and the project's own row ``gd_swing_mc`` holds
       2.0 ns in every sample of the filter's mismatch run.
     - ``tests/test_poles.py::test_committed_set_is_robust`` (run), ``gd_swing_mc`` (10 samples).
   * - DR-16
     - The start-up row allows the reference 1 us to settle, but the search decides the MSB
       280 ns after an early reset release and cannot undo it.
     - serious
     - Fixed at every corner but slow_cold (DR-35). RST_N must stay low for at least 2 us after
       the supply is valid (``doc/datasheet.rst``), and the top bench releases it exactly then.
     - ``top`` (run at typ), ``startup``.

Review of the first cut
-----------------------

The first cut ran end to end at typ and missed the corners, the ripple, the step response and the
mismatch runs. Its netlists, notes and figures were read again, the unit inverter's DC current was
checked at the corners, and an ideal small-signal model of the committed pole set was built. The
findings below changed the architecture. The state of each fix is given after it: built, open (listed in
``signoff/pending``) or not built.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - A series header can take only about 20 mV before it degenerates the PMOS (gmp R is about
       7/V times the drop), while the supply moves 180 mV.
     - blocker
     - One DAC-biased PMOS header per cell, working as a current source into the cell's own rail
       with at least 50 pF (``design/rail.sp``). gm_neg and gm_pos have no header of their own.
       Built; the corners are open (every row at the corners is listed).
     - Unit block bench at the five corners (``doc/unit_bench.rst``), every row at every corner.
   * - DR-17
     - The first stage's follower and diode load do not follow the inverters: gm_pos/gm_neg is
       1.86 at slow_cold and 0.43 at fast_hot.
     - blocker
     - The first stage is loaded by a diode-connected inverter of the same kind and size, with a
       triode trim device on VTL set by a loop that measures the stage's gain (``design/vtlgen.sp``).
       Built; ratio within 1 % at the five corners (gm_pos_ac). Its mismatch (8 % sigma in five samples) is open.
     - gm_pos block bench at the five corners (``doc/gm_pos_bench.rst``), ``gd_linearity`` and
       ``mag_ripple`` at every corner.
   * - DR-18
     - A current-fed rail under the replica moves its Gm during a trial, or settles too slowly
       after a code step.
     - serious
     - The replica's VCM diode and ladder centre sit on the replica's own rail, which settles with
       a time constant of 8 ns or less.
       Built with one gm_pos unit and a 2.5 pF rail (about 4 ns); the cal rows at the corners are open.
     - ``cal`` and ``cal_accuracy_mc`` at every corner.
   * - DR-19
     - The next cell's C_hp, X diode and output-sum input load each cell's output: 78 ps and
       2.2 dB in the ideal chain.
     - serious
     - Each cell is sized by ``synth/size_cells.py`` with the next stage's input admittance in
       its nodal model.
       Changed: the unit's PMOS is 0.13 um long, which halves its input capacitance, and the fit
       moves all four cells together against the product of the sections, with ap4's extracted
       wiring counted (``size_cells.py --extracted``). The unit model reads 18 ps, 2.47 ns and
       0.20 dB, and ``filt`` at typ read 42.6 ps, 2.64 ns and 0.68 dB with every cell schematic
       (``signoff sim --schematic`` on commit 456fc8d, before the refit around ap4's extraction).
       Open: with ap4 drawn and extracted the corners and the extracted chain are not closed
       (doc/design_notes.rst, doc/cell_study.rst).
     - ``mag_ripple`` and ``gd_linearity`` at every corner, the cell bench.
   * - DR-20
     - A 100 ns input coupling droops 14 % of a step between 100 and 150 ns.
     - serious
     - The coupled node is biased from vcm through 7 Mohm of rhigh with 4 pF of coupling (28 us
       at typ, 16 us at the low resistor and MIM corners and 85 C) and held at vcm while CAL_EN
       is high. A PMOS pseudo-resistor pair of tens of gigaohms, built first, left the node 50 mV
       above vcm from its leakage.
       Built.
     - ``stability`` at every corner.
   * - DR-21
     - The vtl loop settles in 115 to 170 ns after a code step, so trials took six cycles and the
       search 39.8 of the 40 allowed cycles.
     - serious
     - Every bias settles to 0.1 LSB within one reset cycle, trials go back to five cycles and
       the search to 33.
       Built: 33.8 cycles; the cal rows are open.
     - ``cal_cycles`` at every corner, ``cal_accuracy_mc``, the idac step bench.
   * - DR-22
     - The first cut's unit inverter draws 8.3 uA at ss, 0 C with 1.15 V across it, against
       17 uA at typ, so no header fits.
     - blocker
     - Units are sized for moderate inversion, so that the rail is at most 1.04 V at slow_cold
       and the top code with 100 mV across the header.
       Built: rail 1.015 V and 124.6 mV across the header at slow_cold, code 63 (unit).
     - Unit block bench at slow_cold, every row at slow_cold.
   * - DR-23
     - CI took 100 minutes, a calibration transient 6 minutes and top 37 to over 45 minutes a
       corner.
     - serious
     - The trial sequence moves into the logic, clkgen keeps only the SC phases, and settings
       change only where codes and figures stay the same.
       Open: a calibration transient takes 150 to 185 s of CPU, top about 36 minutes a corner, and
       the clean-clone .ci/run 55.2 minutes and 407 CPU-minutes.
     - The CI log and ``doc/bench_times.rst``.
   * - DR-24
     - 0.5 % per-cell skew of w0 and Q gives 39 ps at the 95th percentile and 78 ps at worst.
     - serious
     - Each header and its mirror are sized for 0.3 % current sigma, the devices that set w0
       and Q at 10 um2 or more.
       Open: a six-unit header spreads 0.84 % sigma (header_mc).
     - ``gd_linearity_mc`` and ``mag_ripple_mc``.
   * - DR-25
     - Node t of gm_pos lags 26 to 35 deg at 0.75 GHz, and the lag moves 2 to 2.5 deg with the
       MOS corner after calibration.
     - blocker
     - Node t is budgeted first and the remaining lag is compensated by a lead of MOS gate
       capacitance.
       Open: with the present unit and a 3.27 um lead the residual is -0.66 to +0.52 deg over the
       five corners (gm_pos_ac, doc/cell_study.rst), against 0.5 deg.
     - gm_pos block bench with the MOS and MIM corners crossed, ``mag_ripple`` at every corner.
   * - DR-26
     - A trim conductance from t to a rail carries DC current and moves the rail's current.
     - serious
     - The trim device returns to a low-impedance copy of t's rest level on the same rail.
       Built: the trim carries 16 to 79 nA (gm_pos_ac).
     - gm_pos block bench (trim current printed).
   * - DR-27
     - VCM - Vt is 33 mV at fast_hot, where no buffer can sink the SC current.
     - blocker
     - No reference below VCM. Csc is charged between VCM + Vt and VCM, and the negative packet
       is made by swapping its plates.
       Changed: Csc is charged between vtp and vtn, VDD/8 either side of vcm, and vtn stays at 0.17 V or more (doc/calibration_notes.rst).
     - ``vref_stability`` at every corner, ``cal`` at every corner.
   * - DR-28
     - The typ trim moved C and the damping diode but not Gm1, so |A/IN| peaked at 0.65 to 1.65
       and the fitted f0 sat 9 to 22 % low.
     - blocker
     - The typ trim is gone. ``synth/size_cells.py`` fits each cell's in-place transfer in
       magnitude and phase and moves Gm1, the diodes, the MIM and the output sum together.
       Built as a method; the cells miss their sections (DR-19).
     - The cell bench, ``mag_ripple``.
   * - DR-29
     - env ran its burst at 100 ps steps under gear, which makes every capacitor look 2.1 %
       larger (+364 ps predicted at 100 ps, env read 232 ps).
     - serious
     - The burst runs of env and top bound their step, and each transient figure is checked by
       halving the step once.
       Built: env moves 0.45 ps and top's rise 3.6 ps when the step is halved at typ.
     - ``envelope_delay`` and ``function`` at every corner, the step check in
       ``doc/bench_times.rst``.
   * - DR-30
     - The target came from the MIM alone while the replica was designed on Csc with 4.2 % of
       top-plate parasitics.
     - serious
     - The target is the Gm that the pole set needs at the corner's MIM value, and top-plate
       parasitics are kept small.
       Built: the cal bench takes its target from a MIM of Csc's size at the corner. Csc is
       sized for the dump in series with the hold capacitor (0.898 of 18 f Csc); cal reads
       1.22, 2.00 and 0.64 % at typ, slow_cold and slow_hot, and the fast corners stop at code 0.
     - ``cal_accuracy`` and ``cal_accuracy_mc``.
   * - DR-31
     - The replica's offset raises P and N together by about 58 mV a trial at one sigma.
     - serious
     - Larger load devices or a common-mode reset between the polarities.
       Open: P and N reach 159 mV at typ and 215 mV at fast_hot (cal). The loop lands within
       2 % at typ and the slow corners all the same.
     - ``cal_accuracy_mc`` with the P and N common mode printed.
   * - DR-32
     - Two loops in idac had no stability shown, and the vref bench loaded the buffers ideally.
     - serious
     - Every loop gets a loop-gain bench with its real load.
       Built for vref, vtlgen and idac. After joining, vtlgen's amplifier bias was a tenth of
       its design current (19.6 dB, 0.1 MHz); sized as rail units it reads 42.4 to 46.1 dB and
       77.8 to 89.0 deg at the five corners (vtl_loop), and idac's loop 66.0 to 67.6 deg.
     - ``vref_stability``, and the project's rows ``vtl_loop_pm`` and ``idac_loop_pm`` at every
       corner.
   * - DR-33
     - The loop-only calibration (reltol 2e-3) found code 30 where top (reltol 1e-4) found 29.
     - serious
     - The loop-only deck keeps the devices and tolerances of the whole circuit.
       Built: with vtlgen's loop at its design gain, the loop deck (``cal``) and the whole
       circuit (``top``) both found code 23 at typ and 47 at slow_cold. With top at the default
       trtol for its XSPICE devices, the clean-clone CI run reads 22 against 21 at typ and 55
       against 55 at slow_cold. Replaced by DR-36: the benches now calibrate the whole core.
     - A recorded check that both find the same code at typ and one other corner.
   * - DR-34
     - A one-unit replica spread -28 % to +82 % of target over 20 samples.
     - blocker
     - The replica is built of enough units at the cells' current density to match the cells
       within 1 % sigma.
       Changed: a second gm_pos takes the other tap in every phase, so the replica's rail no
       longer steps with the chop (it stepped 7 to 19 mV and moved the balance by up to 6 %); the
       20 samples then read -1.42 to +3.26 % with the previous unit (cal). Open: the replica is
       not built of enough units to match the cells within 1 % sigma.
     - ``cal_accuracy_mc``, ``gd_linearity_mc`` and ``mag_ripple_mc``.
   * - DR-35
     - At slow_cold vtl settles 3 us after a supply ramp, so a 2 us reset ends on a lower code. A
       held code misses 2.0 ns once temperature or supply moves.
     - serious
     - The datasheet gives both limits.
     - ``doc/datasheet.rst``
   * - DR-36
     - The codes followed the pins' timing, and the benches took the loop deck's code, so
       slow_cold read 2.09 ns where the whole circuit lands at 1.94.
     - serious
     - Symmetric reset gate, later strobe, whole-core calibration after a settled reset.
     - ``gd_swing_after_reset``
