Bench times
===========

The whole ``.ci/run`` from a clean clone (empty HOME, CI=true) on commit f4f4e14 took 83.0 minutes
and 551 CPU-minutes on the 8-core machine of that run, and ended SIGNOFF FAIL because top stopped
at fast_cold after 13 minutes ('timestep too small' at 3.05 us, benches/top.sp's rshunt option
removed that in a run of the same deck, rise 2.542 ns). On that machine cal's whole-core
calibration transient at typ takes 546 s of user time (``signoff sim ... cal --corner typ --samples
0``, three other ngspice runs beside it), the same on commits 981317c and f4f4e14, and top takes 35
to 37 minutes a corner in CI. The whole ``.ci/run`` from a clean clone on commit f10df72, after the
calibration moved to the whole core and the replica gained its reset gate, took 45.9 minutes and
308 CPU-minutes (user and system time) on an 8-core machine. It ran 76 tests and ended SIGNOFF OPEN
for both configurations, exit 0. The slope bench failed at slow_cold, where the whole core's
operating point with SLOPE1:0 = 01 did not converge (``slope_slow_cold_op`` in
``signoff/pending``); its rows are stretch rows and gate nothing. The clean-clone run on d9df06d
took 52.7 minutes and 365 CPU-minutes, and the one on 8a15488 50.3 minutes and 354. The run before,
on commit 816bc5a, took 55.2 minutes and 407 CPU-minutes. All are over the 30 minutes and 200 CPU-
minutes that CI aims at, and ``signoff/pending`` lists the miss as ``ci_time``. top took about 38
minutes a corner and ran alongside the other benches, so it sets the wall time. The per-bench
minutes below are from an earlier whole run (37.5 minutes, 276 CPU-minutes), before ap4's
extraction entered every bench and before top ran its XSPICE devices at the default trtol.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
     - What dominates
   * - top
     - 5 corners
     - 14.5 to 15.8
     - the whole circuit through calibration, then the two bursts with a breakpoint every 25 ps
       (0.6 GHz) or 100 ps (0.15 GHz)
   * - slope
     - 5 corners
     - 6.8 to 7.8
     - three calibration transients and three AC runs
   * - env
     - 5 corners
     - 4.7 to 5.3
     - calibration, AC, and a 180 ns tone under trapezoidal steps of at most 20 ps
   * - stab
     - 5 corners
     - 2.9 to 3.2
     - calibration and a 180 ns step response of the whole core
   * - cal
     - 5 corners, 20 samples
     - 2.2 to 3.0
     - calibration transient (150 s of CPU at typ), then the measuring operating points
   * - filt
     - 5 corners, 10 samples
     - 2.3 to 3.0
     - calibration transient, then AC
   * - cmp
     - 30 samples
     - 0.3 to 0.6
     - clocked decisions on a slow input ramp
   * - start, vref
     - 5 corners each
     - 0.1 or less
     - one short transient or AC

Every command bench starts with the calibration transient of the whole core, released from a
settled reset, which takes 320 to 350 s of CPU at the five corners (``cal`` with ``--samples 0``,
run beside nine others on 8 cores), against 140 to 167 s for the loop deck alone that the benches
used before. Within one signoff run the benches now share that transient (``spice.run_shared``). The first
bench to need it at a corner and sample runs it, and the others wait for its figures and copy its
deck and log into their own folders beside a ``.shared`` file that names the run. The key is a
digest of every text that ngspice reads (header, cells, kit cells, init file, deck and the logic's
image), comments aside, so only identical runs are shared, and nothing is kept from one signoff
run to the next. cal, filt, env, stab and slope's nominal code then need one transient a corner
and sample instead of five, and filt's ten samples take the first ten of cal's twenty.
The top bench took about 5 minutes a corner before its bursts were bounded in step, and about
16 minutes after.

Step check
----------

A transient figure must move by less than 10 ps when the time step is halved once.

.. list-table::
   :header-rows: 1

   * - Figure
     - Step
     - Halved
     - Run
   * - env.err_ps at typ
     - 127.85 ps (20 ps steps)
     - 128.30 ps (10 ps)
     - ``signoff sim ... env --corner typ --samples 0`` with and without ``--at step_scale=0.5``
   * - top.rise_ns at typ
     - -6.9046 ns (8.4745 and 1.5699 ns at 0.15 and 0.6 GHz)
     - -6.9010 ns (8.4709 and 1.5699 ns)
     - ``make stepcheck`` at typ on commit d4e23c9 (before clkgen's second delay cell and the
       larger Csc; code 16). The halved run passed the bench's 45 minutes under ``signoff sim``,
       so its deck was run to the end by ngspice alone, with signoff's init file, and
       ``benches/top_post.py`` read its bursts

Settings of the loop deck
-------------------------

We tried deck settings on the calibration transient, each on copies of the cal bench's loop deck at
the five corners (schematic, ap4 extracted, before the unit changed), against the unchanged deck.
A setting may stay only where the code, the cycles and the bench's figures stay the same at every
corner. The transient takes about 39,700 Newton iterations at typ (7,887 accepted and 3,069
rejected time points), at 4.4 to 5.9 ms each on the loaded machine.

.. list-table::
   :header-rows: 1

   * - Setting
     - Codes and cycles
     - P and N at the last strobe
     - Iterations at typ
   * - reltol 3e-4
     - same
     - up to 8.3 mV off, and the logic's shim reports a time reversal at three corners (a void run)
     - 27,122
   * - reltol 2e-4
     - same
     - up to 12.4 mV off (0.22 mV 0.5 ns before the strobe)
     - 30,809
   * - reltol 1e-3, chgtol 1e-13 or 2e-14, xtrtol 14, method trap
     - same at typ
     - 0.7 to 8.5 mV off at typ
     - 17,240 to 32,341
   * - maxord 3, itl4 30, a breakpoint after each clock edge
     - same
     - identical
     - 39,688 to 39,709
   * - bridge delays or edges, 400 ps clock edges (bench stimulus)
     - same at typ
     - 0.5 to 46 mV off
     - 39,763 to 40,169

P and N are sampled on the strobe's rising edge, where they move about 0.6 mV a picosecond, so a
1 ps change in timing moves them by 0.5 mV. No setting is both faster and the same, so the deck
keeps gear, reltol 1e-4, KLU and xtrtol 7, and the transient stays over the plan's 2 minutes.
