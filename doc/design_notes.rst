Design notes
============

Each entry is a failure met while building the design, with its cause and the fix taken. Entries
marked open are listed in ``signoff/pending``. The blocks of the revised architecture keep their
own notes: ``doc/unit_bench.rst`` (unit, rail, DAC), ``doc/gm_pos_bench.rst`` (positive
transconductor and its gain loop) and ``doc/calibration_notes.rst`` (logic, clock phases,
replica, references, comparator). The sections after the first concern the first cut.

Revised cells
-------------

- **Cells fitted one at a time loaded each other (fixed).** Each cell, fitted alone against its
  section with the next stage's input admittance as its load, took its input capacitor C_hp to
  its bound, which loaded the cell before it. With the faster unit below, ap1 fitted with lossless,
  capacitance-free units still missed its section by 18.4 % once the next cell's input was its
  load, and the unit-model chain read 246 ps. ``synth/size_cells.py`` now moves all four cells
  together against the product of the sections (a complex fit, then the group delay term), which
  reads 17 ps, 2.47 ns and 0.18 dB in the unit model. Each cell is then no longer its own section
  (the ap4_f0 row of ``signoff/allpass4.toml`` stays missed), but the chain is
  (``doc/cell_study.rst``).
- **Unit capacitance (fixed).** The 0.25 um unit put 14.9 fF at its input for every 0.25 mS, and
  gm_pos 76 fF, so ap3 and ap4 could not reach their w0 whatever the fit did. Short devices raise
  the trip point (halo), and a short NMOS must then be so wide that it gives the capacitance back,
  so only the PMOS, which holds most of the gate area, went to 0.13 um (3.8/0.13 um over 1.9/0.25
  um). That halves the input capacitance at the same rail voltage, for 45 % more output
  conductance, and leaves 107 mV across the header at slow_cold and the top code (1.033 V rail,
  ``unit``). A first point at 3.5/1.75 um put the rail 3 mV over its headroom there.
- **Coupled input 50 mV above vcm (fixed).** With CAL_EN low, inbuf's coupled node settled about
  50 mV above vcm in the operating point, from the leakage at that node into the PMOS
  pseudo-resistors of tens of gigaohms. The output sums' input legs are DC-coupled, so the offset
  ran down the chain and the cell outputs alternated between 0.29 and 0.45 V; ``filt`` at typ read
  960 ps where the same cells read 59 ps with the node held at vcm (schematic, the cells bench's AC
  deck run by hand with CAL_EN high, on the tree of commit a682d87). The node is now biased from
  vcm through 7 Mohm of rhigh with 4 pF of coupling (28 us at typ, 16 us at the low resistor and
  MIM corners and 85 C, worked out from the kit's model values, not simulated). ``filt`` at typ
  then read 42.6 ps, 2.64 ns and 0.68 dB with every cell schematic (``signoff sim ... filt
  --corner typ --schematic`` on commit 456fc8d).
- **Damping diodes below the kit's minimum (fixed).** The chain fit put most damping diodes at
  its floor of 0.05 units, a 0.10 um NMOS that the kit cannot draw. The floor is now 0.08 units,
  the kit's smallest (0.15 um NMOS); in the unit model that moved the chain from 17.0 to 17.6 ps
  and from 0.18 to 0.57 dB.
- **The drawn ap4 sat 19 to 20 % low in f0 (fixed by a refit).** ap4's first drawing at the
  chain-fitted sizes carried 80 fF of wiring at a and 44 fF at b, against about 52 fF of MIM
  each, so its extraction moved f0 down 19 to 20 % at every corner and ``filt`` at typ read
  1521 ps (``signoff sim ... filt --corner typ``, ap4 extracted, commit f03c240). ``size_cells.py --extracted ap4=NETLIST`` now takes a drawn cell's wire capacitance
  at x, a, b, out and in from its extracted netlist, and the cells were refitted with it (unit
  model 18.3 ps, 2.47 ns, 0.20 dB) and ap4 drawn again. The wiring at gm_pos's node t (38 fF) is
  not in the fit, because the unit measurement of gm_pos has no such node.
- **ap4 drawn again at the refitted sizes (fixed).** Eight C_hp units would have been 5.045 um
  each, which at the 7 um pitch brings the x plate within Metal5 spacing of the dummies, so C_hp is
  nine units of 4.755 um. A single 232-finger header row would have been 207 um wide against
  146 um for the decoupling rows, so the header is two stacked rows. The redrawn cell carries
  105 fF at a and 58 fF at gm_pos's node t, against the 80 and 38 fF that the refit was given,
  because Gm1 grew from 34 to 51 PMOS fingers. ap1 to ap3 were then fitted once more around the
  drawn ap4 held at its values (``size_cells.py --extracted ap4=NETLIST --hold ap4``; unit model
  16.7 ps, 2.48 ns, 0.18 dB), which needs no new drawing.
- **Swing at node A (open).** The chain fit gives Gm1 more gain than the sections need and takes
  it back in the output sum, so |A/IN| peaks at about 4.5 and node A swings about 450 mVpp for the
  100 mVpp input, against the 60 mV rule. env reads 659 ps at typ with the envelope 0.66 ns early
  (clean-clone CI run on 8a15488), where the previous cells read 125 ps, and compression at A is
  the likely cause. Holding the peak at 1.5 in the fit (a scratch copy) gave 59.7 ps and 2.25 dB
  at code 16 but 78.7 ps at code 25, and raised the rail units from 302 to 780.
- **Metal1 area in the drawn ap4 (fixed).** Five shapes broke M1.d (under 0.09 um2): the gate bars
  of single 0.13 um PMOS gates and short drain strips of the narrowest fingers. The gate-bar
  Metal1 is at least 0.36 um wide, and strips shorter than that get a 0.45 um pad.
- **The cells could not reach their pole set with the revised gm_pos (superseded by the entries
  above).** ``synth/size_cells.py``
  measures the unit two-ports at typ and code 32 and scales them to the calibrated gm. A gm_neg
  unit gives 0.252 mS with 14.9 fF at its input and 5 fF at its output, but a gm_pos unit
  (first stage of 2.4 units, lead capacitors from input to output) presents 77 fF at its input
  and 40 fF at its output, and its gm falls 24 % from 50 MHz to 0.75 GHz. Node A of a cell then
  carries at least 77 fF for every 0.25 mS of Gm2, so Gm2/C_A stays under 2 pi 0.52 GHz with
  no MIM at all, and ap3 and ap4 (0.72 and 0.75 GHz) are out of reach. The nodal fit of each
  cell in place, with Gm2, Gm3, C_hp and the output level free, still misses the ideal section
  by 31 to 108 % in the band, and the cell bench at typ and code 21 finds ap1 and ap2 57 % low
  in f0 and ap3 at Q 21. The cells keep the
  first cut's multiples on the new rails until gm_pos is rebuilt: its input capacitance must
  come down about fourfold (a first stage that is a small part of the unit, or a
  pseudo-differential cell, in which a positive Gm is a crossed pair).
- **Attempts on the cells' fit (before the unit changed).** Three attempts are recorded. The nodal fit with the
  measured gm_pos ends 30, 45, 102 and 86 % off ap1 to ap4 (``synth/size_cells.py --pos-units
  6.4`` at typ, code 32). gm_pos with a 0.13 um or 0.2 um PMOS at node t brings ap3 and ap4 to
  28 and 17 % at best, and an ideal gm_pos to 25 and 15 % (doc/gm_pos_bench.rst). Raising the
  output sum's bound from 12 to 40 units (a scratch copy of the script, not kept) leaves the fit
  at 30, 45, 102 and 85 %, with Gm1 and Gm3 at their bounds of 60 units, C_hp at 0.5 pF and
  the MIM at A and B at the 50 fF floor. The unit's gm over its capacitance, about 2 pi 2.7 GHz,
  is too close to the sections' w0 for this topology, whatever C is chosen, because every
  capacitance at A and B scales with the Gm that drives it.
- **Rail current of gm_pos.** gm_pos draws 6.4 units of rail current for each unit of k (first
  stage 2.4, load 2, trip copy 1, second stage 1), so each cell's rail carries 6.4 units for
  every unit of its Gm2 as well as one for every unit of gm_neg.
- **Replica rail starved after the blocks were joined.** The replica's own header was drawn for
  the provisional rail (2 um/1 um a unit) and for a one-unit gm_pos, while the joined design has
  10 um/0.5 um header units and a gm_pos that draws 6.4 units. The rail sat at 0.45 V, the
  replica's gm was near zero (cal at typ: err_pct 100.4, code 63). The header is now 9.4 rail
  units (gm_pos 6.4, dump 2, local vcm 1), and cal at typ reads 1.9 % at code 21.
- **VTL loop without gain after joining.** vtlgen's amplifier bias and its test-level sources
  were sized as one and a quarter units of the provisional 2 um/1 um header. On the joined vbp,
  which 10 um/0.5 um header units set, they carried about a tenth of that, and the loop read
  19.6 dB with a 0.1 MHz crossover at typ (``vtl_loop``). vtl then could not follow a code step
  within a trial, and the replica's gain was wrong while the search ran. They are rail units
  again: 42.4 to 46.1 dB and 2.6 to 7.0 MHz at the five corners, and ``cal`` at typ and
  slow_cold reads 0.82 % and 5.36 % where it read 1.90 % and 12.8 % (schematic).
- **Wire estimates inside the units.** gm_neg, gm_pos and rail each carried a fixed wire
  capacitor, which a drawn cell's LVS would refuse as an ideal element. The units now hold
  devices only, and each cell's node estimate takes the units' share (2 fF an output). The
  fixed 3 fF at gm_pos's node t is dropped, because t carries about 80 fF of device
  capacitance for each unit of k. ``gm_pos_ac`` at typ moved from +1.94 to +2.53 deg at
  0.75 GHz with it.
- **Loop deck and whole circuit found different codes (DR-33).** At typ the loop deck found
  code 21 and the top bench code 14. vtl, which the starved VTL loop moved with a time constant
  of about 1.6 us, had settled from the operating point in the loop deck but not from the supply
  ramp in top. With the loop at its design gain both find code 23 at typ and 47 at slow_cold
  (``cal`` and ``top``, schematic).
- **top stopped at fast_cold with xtrtol=7.** After the logic's outputs moved to a flop's delay
  and clkgen gained its second delay cell, the whole circuit stopped at fast_cold with "timestep
  too small" at 2.29 us, in the first trial (clean-clone CI run). The same stop came with rshunt,
  slower bridge edges, xtrtol=5 and a 0.4 ns logic delay (runs of top to 2.6 us at fast_cold),
  and not with ngspice's default trtol for the XSPICE devices, which top now keeps. The loop
  deck keeps xtrtol=7, because its transient passes at every corner and takes half the time.
  A clock without breakpoints (a tanh of a sine with the same edge rate) did not help: with
  xtrtol=7 top stopped with the same 1.25e-20 s step at 2.33 us at typ and 2.25 us at fast_cold,
  between clock edges, so the collapse follows the logic's events rather than the clock's
  breakpoints (scratch copies of top, not kept). At the default trtol the whole circuit's run up
  to CAL_DONE takes 1056 s of CPU at typ on a loaded machine (top stopped at 3.46 us), about
  three fifths of the bench.
- **Burst steps in the top bench.** Gear at the steps that error control takes moved the envelope
  delays by hundreds of picoseconds. In a one-off run of the env tone on the provisional cells
  (typ, code 32, a scratch deck that was not kept) the envelope delay read 23.7 ps from the AC
  delay with gear at 0.1 ns steps, 305 ps with trap at 0.1 ns, and 449 to 453 ps with gear at
  10 ps and trap at 20 and 10 ps. env now runs its tone under trap at 20 ps (127.85 ps at typ,
  128.30 ps at 10 ps with ``--at step_scale=0.5``). ngspice has no step limit for part of a run, so
  top puts breakpoints every 25 ps over the 0.6 GHz burst and every 100 ps over the 0.15 GHz
  one with triangle pulses on a dummy node. Each breakpoint restarts the step at a tenth of the
  gap, so the run takes about 16 minutes at typ instead of 5. The breakpoints now cover 25 ns
  before to 35 ns after each envelope's peak instead of the whole 120 ns. In top at typ
  (schematic, code 22) that cut the saved points from 69410 to 43989 and moved the two delays by
  0.15 and 0.17 ps. Doubling the spacing over the whole burst instead (``--at step_scale=2``)
  moved the 0.15 GHz delay by 17 ps, more than the 10 ps allowed, so the spacing stays.
- **Input coupling.** 2 pF into 50 kohm drooped the step response by 14 %. The coupled node is
  now biased by back-to-back PMOS pseudo-resistors (22 Gohm at ff, 85 C in an operating point of
  the pair with 50 mV across it), far over the 15 us that the step row needs, and is held at vcm
  while CAL_EN is high, so it starts from the calibrated trip point. A long triode NMOS was
  tried first: 0.8 Mohm at ff, 85 C for 100 um of length, which would need about 1 mm.

Calibration loop
----------------

- **vcm lost its conductance.** The replica's output was dumped into vcm during reset. Its input
  follows vcm through the ladder, so its current into vcm cancelled the diode that makes vcm and
  the operating point failed. The output now goes to a diode of its own (``Xdump`` in
  ``design/replica.sp``).
- **Floating trim plates.** A slope unit that was switched out left its MIM plate floating, and
  the operating point of the core did not converge. An unused unit is now grounded.
- **Double clock edges in the logic.** An ``adc_bridge`` with ``in_low`` below ``in_high`` passes
  an unknown state on every edge, and Icarus counts 0 to x and x to 1 as two rising edges, so the
  SAR ran at twice the rate. The bridges now use one threshold (``vddd/2``).
- **Search biased low by the replica's settling.** At typ the first loop found code 16 where the
  replica's Gm meets its target near code 31. After each code step the idac's vtl loop and vcm
  take 100 to 170 ns to settle, so the replica's output current was 10 to 40 uA off its
  Gm dV of 6 uA in the first integration cycle, and the alternating order P N P N turned that
  decay into a decision of "above target". vref also follows vcm with a 3 MHz loop, so the input
  taps lagged the replica's trip point by up to 25 mV. Each trial now spends a second cycle in
  reset while the bias settles (six cycles a bit, 37 to 38 in all), integrates in the order
  P N N P so that a linear drift cancels, and the replica's ladder is centred on vcm itself. A
  three-trial run at typ then decided +23, -68 and -24 mV for codes 32, 16 and 24, each with the
  right sign.
- **Measuring the replica by tying P and N to vcm.** The first cal bench held P and N at vcm
  through ammeters, which closed the same loop through vcm as the dump did, and vcm fell to
  0.38 V in the second operating point. The bench now holds them with copies of vcm's voltage.
- **idac settling (open).** After a 16 LSB step the replica current takes 115 to 168 ns to settle
  to 0.1 %, against the 20 ns left between the decision and the next trial. The vtl loop is the
  slow part.
- **Header control range (open).** With an ohmic header dropping 13 mV at code 32, the DAC
  barely moves the current above code 37 at typ, and at slow_cold even code 0 is out of reach
  (gm_neg block bench at 1.14 V). The stack leaves the header no room at low supply and too much
  at high supply. This is the fault that the second review of the plan raised as its first case.

Filter
------

- **Output resistor pulled vcm.** A resistor from the output buffer's output to vcm carried the
  difference between two trip points and moved vcm by 130 mV, which rails the vtl loop. It was
  removed.
- **Cells ring or oscillate (open at corners).** gm_pos has 16 to 20 deg of excess phase at
  0.75 GHz. In ap3 and ap4 (Q near 2.2) that takes Q sin(phi), about 0.86, of the damping away,
  and ap4 oscillated at 0.44 to 0.80 V in a transient. The damping diode at A now carries the
  lost conductance (``synth/size_cells.py --tau``), and ``synth/tune_cells.py`` trims C and the
  diode at typ. The margin is thin, so gm_pos needs its excess phase near 5 deg before the corners
  can close.
- **Signal on the shared bias nodes.** The follower gates of every gm_pos sit on vtl, and their
  gate capacitance carried signal from one cell into the others. The filter's vbp and vtl now go
  through an rppd low-pass with 3.8 pF each, and each follower gate has its own rppd, which also
  makes the load slightly inductive and flattens gm_pos to 0.6 GHz.
- **Loading by the next cell (open).** The next cell's C_hp in series with its X diode loads a
  cell output with about G/2 in band, 20 % of the 1.5 mS output conductance, so each cell droops
  and the ripple row is missed.

- **Step response droops (open).** The stab bench reads 12.1 % at typ, against 1 %. The input
  coupling (2 pF into 50 kohm, 100 ns) is itself a high-pass, and between 100 and 150 ns after a
  step it lets the output fall by e^-1 - e^-1.5, about 14 % of the step. The cells' loops do
  decay (tune_cells.py's transient shows under 0.2 mV of ringing at node A 150 ns after a 20 mV
  step). A coupling time constant of 10 us or more needs a fast precharge of the input node
  after power-up, which the inbuf ports do not carry yet.
- **Envelope delay against the AC delay (open).** At typ the envelope peak of a 0.4 GHz tone
  under a 100 ns triangle arrives 232 ps later than the AC group delay at 0.4 GHz predicts. The
  11 dB of magnitude ripple weights the burst's spectrum unevenly, so the peak moves. It is
  expected to follow the ripple fix.

Measurements and benches
------------------------

- **Figure lines split by ngspice's notes.** The runner wrote ngspice's stdout and stderr into
  one log. An unbuffered note of gmin stepping on stderr landed inside a buffered figure line
  (``i_minus_mid = -5.24912Note: Starting dynamic gmin stepping ... E-06``), so the cal bench
  found no figure at slow_hot in a scratch run. The log of typ sample 5 of cal_accuracy_mc, which
  gave no value in the last whole run, was not kept, so its cause is not known. stderr now goes to
  a file of its own, which the runner still reads for errors.
- **Operating point of the whole core at slow_cold.** With ap4 extracted and the code at 55,
  the default solver's gmin and source stepping both failed in the fixed-code decks (stab and the
  crossing run of cells at ss_cold and ss_bcs, "timestep too small" at a DAC pin buffer). The
  decks of the whole core now use KLU, as the loop deck and top already did, and stab and filt
  at slow_cold read 5.89 % and 11877 ps.
- **top stopped at fast_cold on a 0.2 fF change.** With ap4's extraction 0.23 fF lower on b to
  vss (17.05 against 17.27 fF), KLU reported the replica's vcml singular at the clock edge at
  3.05 us and the step fell to 1e-20 s; a gmin of 1e-11 stopped at the same edge. top now sets
  ngspice's rshunt to 1 Tohm at every node. signoff sim's fast_cold deck with that option, run by
  ngspice and benches/top_post.py, gives a rise of 2.542 ns, against 2.543 ns from signoff sim on
  the previous extraction without it (schematic with ap4 extracted). The default solver without
  rshunt also ran through (2.542 ns).
- **No logic in a clone under a folder with capitals.** ngspice lowercases the path given in
  d_cosim's sim_args, so in a clone under /tmp/ci.kQKU every command bench reported "Unable to
  open input file", the co-simulator had no ports, CAL_DONE never rose and three filt runs hung
  until their 45-minute limit. The top deck was not hit, because signoff links the image into
  each run folder under a lower-case name. The command benches' runner now does the same.
- **Envelope peak moved by the carrier phase.** A plain moving average over whole carrier periods
  lets the image at twice the carrier through wherever a triangular envelope slopes, which moved
  the peak by up to 20 ps with the carrier's phase. The average is now Hann-weighted over four
  periods (``analysis/envelope.py``), and the test with a shifted carrier holds it within 10 ps.
- **Simulation time.** Every clock edge costs about 200 time points in the calibration loop, so a
  clock running through the 2 us reset wait doubled the top bench. The benches start CLK four
  cycles before reset release, the command benches start from the operating point, and the
  transient benches run at ngspice's default relative tolerance.

Layout of ap4
-------------

- **Vias 5 nm short (V1.a, V2.a).** Each corner of a via was snapped to the 5 nm grid on its
  own, which gave 0.185 and 0.195 um vias. The script snaps the centre and adds half the size.
- **Drops without end caps (M3.c1, V3.c1).** A drop drawn from the strap to the track lost both
  end caps when it ran downwards. Drops are drawn from their lower to their upper end.
- **TopVia2 enclosure (TV2.c).** 1.64 um TopMetal1 feeds left 0.37 um around the via. The feeds
  are 2.0 um wide.
- **TopVia2 with no TopMetal1 under it (TV2.c).** The stubs of C_A and C_B placed a TopVia2 at
  their lower end, but only the A column's end lies over a TopMetal1 feed; the B column's via at
  (182.19, 58) had none, and the kit deck's TV2.c, which measures from the via's edges inside
  TopMetal1, passed it. A stub has a lower via only over a feed, and layout/cut_landing.py
  (tests/test_layout.py) lists any cut not wholly inside both of its metals.
- **Drops colliding in the shared channel.** The drops of the PMOS and NMOS rows met in the
  channel between them. They take alternate 0.5 um slots, and the resistor's heads reach a free
  slot within 6 um through a Metal2 stub.
- **Coupling between a and b.** The first extraction gave 163 fF on a and 138 fF on b, with
  35 fF from a to b and 33 fF from a to x on neighbouring tracks. A 1.2 um track pitch, the vtl
  track between a and b, the resonator's devices next to the spines and the sources on rails
  outside the channel bring it to 113 and 84 fF (``signoff extract``), against the 11 and 9 fF
  that the schematic estimated.

Blocks
------

- **bias supply sensitivity.** Without cascodes the reference current moved 6.2 % from 1.14 to
  1.32 V. Cascoding every branch, with the gates set by resistors in the diode branches, cut it
  to 0.66 %.
- **vref output resistance.** The lv NMOS has an Early voltage of 1 to 5 V, so a simple first
  stage gave 74 ohm. A cascoded input pair, with the cascode gate taken from the tail, gives
  about 65 dB of loop gain and 25 ohm.
- **vref loop could not be broken at one point.** Two coupled loops closed each other. The buffers
  now form a one-way chain: vtp is closed by its own level-shift current, and vtn on the ladder's
  mid tap.
- **vref phase margin.** A large input pair behind 20 kohm put a pole near 4 MHz (14 deg). A
  4u/1u pair with a short input resistor gives 67 deg.
- **vref Vt offset.** The V-to-I amplifier had a 9 mV systematic offset from unequal output
  levels. An l = 8u load and a wider follower level the two nodes (under 0.3 mV).
- **vtn settling with the SC load (open).** The vtn error at the end of the charging phase is
  0.16 to 0.27 % of Vt, over the 0.2 % share of the calibration budget.
- **Comparator hysteresis.** The NAND latch's input capacitance depends on the held state, which
  gave +/-4.4 mV of hysteresis. Inverters between the StrongARM nodes and a NOR latch remove it.
- **Comparator output glitch.** Both outputs fell to 0.45 V before separating and tripped both
  inverters. Low-threshold inverters (0.49 V) and a smaller tail fixed it.
- **Comparator offset.** The first pair (24 um2) gave 1.51 mV sigma because the latch NMOS offset
  is divided by only 4.5. A 30 um2 pair at l = 0.6u and a 5 um2 latch give 1.25 mV over 30 seeds.
- **gm_pos bias tracking (open).** The short follower and diode do not follow the 0.3 um
  inverters, so gm_pos/gm_neg is 1.86 at slow_cold and 0.43 at fast_hot.
