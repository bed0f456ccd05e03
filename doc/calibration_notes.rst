Calibration loop notes
======================

The replica loop sets the DAC code after reset. ``cal_sar`` runs the search and the whole trial
sequence, ``clkgen`` only makes the two non-overlapping phases of the switched-capacitor (SC)
resistor, and the replica, the references and the comparator are analog blocks between them.
Figures in this note are from the schematic.

Trial sequence
--------------

Every trial takes five clock cycles: one settle cycle, then four integration cycles in the order
P N N P, so that a linear drift of the replica cancels. The search registers change on the rising
edge of CLK. phi1 (CLK high) dumps Csc at the start of each cycle and phi2 (CLK low) charges it
again.

.. list-table:: Logic outputs (``rtl/cal_sar.sv``)
   :header-rows: 1

   * - Port
     - Meaning
   * - ``code[5:0]``
     - DAC code. It rests at 32 in reset. The bit under decision follows the comparator
       combinationally while ``strobe`` is high, so the DAC moves a few nanoseconds after a trial
       ends and the new code has the whole settle cycle.
   * - ``cal_en``
     - Enables phi1 and phi2. Low in reset and after the search, when phi2 stays high.
   * - ``done``
     - Search finished.
   * - ``settle``
     - Settle cycle (and idle). The replica output goes to its dump diode, and P and N are reset
       to it during phi2.
   * - ``sel_p``, ``sel_n``
     - The replica output integrates on P or on N, and phi1 dumps Csc into that node.
   * - ``chop``
     - Replica input on the upper tap. Equal to the complement of ``sel_n``, so the input
       transmission gates need no local inverter.
   * - ``strobe``
     - StrongARM clock. High for the settle cycle that follows each trial.

With RST_N released between clock edges, the search takes 2 cycles to synchronise, 6 trials of
5 cycles and 1 cycle to finish, and ``done`` rises 33.8 cycles after the release. A short Icarus
run with an ideal comparator found target codes 0, 1, 31, 32, 37, 62 and 63 exactly, and every
calibration transient below took 33.78 cycles.

The logic's outputs reach the analog blocks through ``sg13g2_buf_1`` (code, ``cal_en``) and
``sg13g2_buf_2`` (sequence, strobe) cells on VDDD in ``cal_loop``. ``clkgen`` has nine kit cells
(a NAND and an inverter for the gate, two cross-coupled NORs, a delay cell and four output
inverters) and no flop. The replica's switches take the logic's signals and the phases directly,
so its only kit cells are the static slope decode. clkgen and the five sequence buffers make
14 kit cells on the clock's path, where the first cut had 47 (31 in clkgen and 16 in the
replica's decode).

SC resistor and references
--------------------------

vref holds vtp and vtn VDD/8 above and below vcm. Csc is charged between them in phi2. In phi1 of
a P cycle its top plate goes to vtn and its bottom plate to P, which takes 1.5 Csc VDD/4 from P.
In an N cycle the plates are swapped (top to N, bottom to vtp), which gives N the same charge.
The replica's input ladder (5, 1, 1 and 5 rppd units) spans vtp to vtn with its centre on the
replica's own vcm diode, so dV = VDD/48 and the balance Gm = 18 f Csc is a ratio of the clock and
the MIM for a hold node held at a fixed level. The dump is Csc in series with the 2.5 pF hold
capacitor, and during phi1 Csc takes a share of the replica's current that the next phi2 erases.
Both are MIM ratios, so they hold over the corners, and together they put the balance about 8 %
below 18 f Csc. The replica itself delivers about 7 % more charge in a trial than its
operating-point Gm times dV gives (current probes in a held-code loop deck at typ, code 21).
Csc (20.93 um square) with unit A is therefore about 0.688 pF at typ, 23 % above the 0.5589 pF
that 18 f Csc = 0.2515 mS asks, which puts the balance at typ between codes 31 and 32, 2.5 %
and 1.8 % below the 0.25 mS unit target.

We did not keep the scheme with Csc charged between vcm + Vt and vcm. Its packets need no
reference below vcm, but the replica's input ladder still needs an end below vcm at a distance
that is a ratio of Vt, so a third buffered level would be needed, and vcm itself would need a
buffer for the SC charge. With both ends of the ladder VDD/8 from vcm, the two halves have equal
resistance and the sum of the tap drops does not depend on the local vcm, and vtn stays at 0.17 V
or more at every corner (vcm 0.34 V and VDD 1.32 V at fast_hot), where vref's NMOS sink still
saturates. vref keeps its two buffers.

Replica
-------

The replica is one gm_pos unit on a header of its own with a 2.5 pF MOS decoupling capacitor,
so its rail settles within the settle cycle after a code step (in a cal transient at typ it
followed a 16 LSB code step with a time constant of about 4 ns, vbp's own settling included).
The header carries 15.8 rail units: the replica's gm_pos, a second gm_pos (the complement), the
k = 2 dump diode and the k = 1 local vcm diode. The local vcm diode and the ladder centre ride on
that rail, so the trip points and the chop centre move together when the code moves the rail.

The complement takes the other tap in every phase, and its output goes into a k = 2 diode on a
header of two units of its own. The current that the two gm_pos units draw from the rail
therefore does not change with the chop, and the rail stays put between the P and N phases.
The complement and its load add 8.4 rail units to the replica's current. Without them the rail
stepped by 7 to 19 mV between the phases (see the failures below).

Results
-------

The cal and filt benches calibrate the whole core from a settled reset, with the logic acting
and the reset gate and later strobe in the replica loop. One run of both at each corner
(``signoff sim signoff/ensdelayslope.toml filt cal --samples 0``, schematic with ap4
extracted, on the tree that added the reset gate) reads:

.. list-table:: cal and filt, whole-core calibration
   :header-rows: 1

   * - Corner
     - Code
     - signed_err_pct
     - Swing (ns)
   * - typ
     - 33
     - +0.99
     - 2.47
   * - slow_cold
     - 59
     - -1.92
     - 1.94
   * - slow_hot
     - 53
     - +1.15
     - 1.88
   * - fast_cold
     - 5
     - +0.20
     - 3.19
   * - fast_hot
     - 0
     - -0.47
     - 3.21

top, released 2 us after its supply ramp with the default trtol, finds the same codes at
slow_cold, slow_hot and the fast corners, and 31 against 33 at typ (1.82 ns of delay rise).

The calibration is within 2 % at every corner, but at the slow corners the swing at that code
misses 2.0 ns. The cal bench's operating points put the exact balance at about code 61 at
slow_cold (-1.0 % at code 60), where the swing would be lower still, so the miss is not the
calibration's error. The cells run fast against the target there: their nodes are mostly device
capacitance, while the target follows the MIM, which is 10 % up at the wcs corner.

The replica's new devices move every later mismatch draw, so the filter's samples in the product
netlist are not those of earlier runs. For a like-for-like check, copies of the core with the
filter placed ahead of the loop (so both draw the same filter devices) ran filt with 10 samples
at typ, before and after the reset gate. Each sample landed 2 to 4 codes higher after it, the
worst linearity fell from 1135 to 874 ps and the worst ripple from 4.92 to 4.66 dB, and the
lowest swing fell from 2.09 to 1.96 ns (sample 8), the same fault as at the slow corners.

The tables that follow record earlier states of the loop. The first is from the schematic with the complement in place, one run at each corner
with the cal bench (``signoff sim ... cal --samples 0``), and the mismatch row from the cal bench
at typ with samples 1 to 20.

.. list-table:: cal bench with the complement
   :header-rows: 1

   * - Corner
     - Code
     - Gm at the code (uS)
     - Target (uS)
     - signed_err_pct
     - untrimmed_pct
     - cal_cycles
   * - typ
     - 31
     - 243.8
     - 250.0
     - -2.47
     - -1.8
     - 33.76
   * - slow_cold
     - 63
     - 270.6
     - 274.8
     - -1.53
     - -26.8
     - 33.76
   * - slow_hot
     - 55
     - 272.1
     - 274.9
     - -1.01
     - -21.1
     - 33.76
   * - fast_cold
     - 5
     - 226.2
     - 225.1
     - +0.50
     - +30.3
     - 33.76
   * - fast_hot
     - 1
     - 224.8
     - 225.2
     - -0.16
     - +35.1
     - 33.76
   * - typ, 20 samples
     - 20 to 57
     - 246.4 to 258.1
     - 249.8 to 250.3
     - -1.42 to +3.26
     - -25.0 to +13.2
     - 33.76

The worst sample is sample 9 at +3.26 %, against 6.05 % (sample 2) before the complement, and
the 20 samples have a mean of +0.69 % with a sigma of 1.41 %. The mean sits 3.2 % above the
nominal run, whose balance falls between codes 31 and 32. The fast corners now end inside the
DAC's span (codes 1 and 5) within 0.5 % of their targets, where they stopped at code 0 at
+6.1 and +9.4 % before. slow_cold now ends at code 63, the top of the span, still 1.5 % below
its target, and slow_hot ends at code 55 (it was 46). The remaining tables of this section
are from before the complement, when typ ended at code 21.

That table was made with the previous unit (0.25 um devices). With the present unit (a 0.13 um
PMOS), which gives about 8 % more gm at a given code, ``XMR`` in idac is 1.43 um instead of 1.54
um so that the codes sit where they did. The same bench then reads (schematic, one run a corner
on the tree of commit 79fbb9c, and the same in the clean-clone CI run on 8a15488):

.. list-table:: cal bench with the complement and the present unit
   :header-rows: 1

   * - Corner
     - Code
     - signed_err_pct
     - untrimmed_pct
   * - typ
     - 29
     - -2.65
     - -0.1
   * - slow_cold
     - 55
     - -5.59
     - -25.6
   * - slow_hot
     - 47
     - -4.89
     - -18.5
   * - fast_cold
     - 2
     - -3.02
     - +32.2
   * - fast_hot
     - 0
     - -0.34
     - +39.1

Every code is inside the span, but the slow corners now balance 4 % further below their targets
than with the previous unit, which has 45 % less output conductance. We have not separated the
cause. A larger Csc would lift every corner by the same share, but the mismatch samples sat
3.2 % above the nominal run with the previous unit, so the worst sample would then go over 4 %.

All figures are from the schematic, one run at each corner, with the cal bench (``signoff sim
... cal --samples 0``), the vref bench, the clkgen_seq bench and the cmp bench.

.. list-table:: cal bench
   :header-rows: 1

   * - Corner
     - Code
     - Gm at the code (uS)
     - Target (uS)
     - signed_err_pct
     - untrimmed_pct
     - P, N swing (mV)
   * - typ
     - 21
     - 247.0
     - 250.0
     - -1.22
     - +9.2
     - 126, 159
   * - slow_cold
     - 55
     - 280.3
     - 274.8
     - +2.00
     - -18.1
     - 114, 86
   * - slow_hot
     - 46
     - 276.7
     - 274.9
     - +0.64
     - -12.2
     - 107, 102
   * - fast_cold
     - 0
     - 238.9
     - 225.1
     - +6.10
     - +44.4
     - 194, 178
   * - fast_hot
     - 0
     - 246.3
     - 225.2
     - +9.36
     - +49.0
     - 215, 187

The fast corners stop at code 0, the end of the DAC's span, with the replica still above its
target. The span needed from fast_hot to slow_cold (about 61 codes at the present LSB, plus 6 at
each end) does not fit in 64 codes with an LSB under 1.2 % of Gm, which is open as
``dac_span_margin``.

The untrimmed column gives the span that the DAC must cover. The replica's Gm at code 32 lies
between 0.819 (slow_cold) and 1.490 (fast_hot) times its target, a ratio of 1.82, and with 6 codes
kept free at each end those two targets must sit 51 codes apart. That needs an average step of
1.18 % of Gm, so even a DAC with exactly equal steps in Gm would meet the 1.2 % limit with 0.02 %
to spare and none for mismatch or for the corners moving its segment boundaries. Our segmented DAC
has its largest step about 1.2 times its average (unit bench), so at a 1.2 % LSB its 63 steps cover
a ratio of about 1.87, against the 2.1 that the spread and the two margins need. Most of the
spread comes from the passives. The kit moves
rppd (234, 260 and 286 ohm a square at bcs, typ and wcs) and cap_cmim by about 10 % each, in the
same direction of speed, and the constant-gm bias gives a gm in proportion to 1/R while the target
is in proportion to C. That alone asks for a ratio of 1.49 between fast and slow; the remaining
1.22 is the unit's gm against the bias device's over process, supply and temperature. Three ways
out were weighed and none is taken yet:

- A bias whose gm follows the MIM (a switched-capacitor resistor in the constant-gm cell) removes
  the 1.49, but it has no DC operating point, so every AC bench of the filter would need a stand-in
  for it, and its 25 MHz ripple reaches every transconductor.
- A reference loop that holds one unit's gm, rather than a bias device's, against the resistor
  takes out part of the 1.22 only.
- A seventh bit or a coarse range bit, which the specification's 6-bit DAC rules out.

Every search took 33.76 cycles. The transient stops about 7 ns after CAL_DONE and is bounded at
40.5 cycles, so that a search within the row's 40 cycles still gives a figure. It took 150 to
175 s of CPU on a loaded machine, against the 2 minutes of the plan.

The transient is the replica loop at the ``cal_loop`` level with the logic in d_cosim, 1.41 us
from the operating point, run with one other ngspice run beside it. It takes 120 to 125 s of CPU,
just over the 2-minute goal. Before the P to N short was added (see the failures below) the same
transient took 94 s at typ, 96 s at slow_cold and 114 s at fast_hot, and the first cut took about
6 minutes. The replica's offset was below 0.7 mV at every corner.

At typ and fast_hot the search ends at code 0 with the replica still above its target, and the
untrimmed Gm is 28 % and 64 % above it: the DAC's span does not reach down far enough there. At
slow_cold the search ends at code 31 although the Gm at code 32 is already 11 % below the target,
so the loop itself is still off there (see the open entry below).

The whole circuit (top bench, typ) now takes 5.2 minutes of wall time, against 36.8 in the
first cut. It ended the search after 33.78 cycles at code 0, the code that the loop-only deck
finds at typ, and drew 4.25 mW. Its rise_ns of -3.04 ns misses the function row because the
code rails at the bottom of the DAC's span. At slow_cold top took 5.2 minutes, ended after
33.78 cycles and drew 2.99 mW, but found code 3 where the loop-only deck finds 31. The two decks
do not yet agree there (an open item of the loop's accuracy, below), and rise_ns was -5.17 ns.

``set xtrtol=7`` restores ngspice's truncation-error tolerance, which the XSPICE devices cut to
1. We compared the same decks with and without it, on the loop as it was before the P to N short
was added. The codes are the same, and P - N at the last
decision moves by 1.1 mV at typ and 0.2 mV at slow_cold, about a quarter of an LSB (4.8 mV) at
most, while the transient takes half the CPU time. The loop deck keeps reltol 1e-4, as top does.
The whole-core calibration with the reset gate, at slow_cold, finds code 59 with and without
xtrtol 7, with P and N at the last strobe 14.93 and 16.06 mV against 14.94 and 15.67 mV (filt
and cal, this tree and a copy without the setting, 349 s and 615 s of CPU).

.. list-table:: xtrtol check (cal bench)
   :header-rows: 1

   * - Corner
     - xtrtol
     - Code
     - P - N at the last strobe (mV)
     - Transient CPU (s)
   * - typ
     - 7
     - 5
     - 10.00
     - 94.3
   * - typ
     - default
     - 5
     - 11.14
     - 189.3
   * - slow_cold
     - 7
     - 43
     - 1.97
     - 96.4
   * - slow_cold
     - default
     - 43
     - 2.20
     - 200.4

.. list-table:: Block benches
   :header-rows: 1

   * - Bench
     - Figure
     - typ
     - slow_cold
     - fast_hot
   * - vref
     - phase margin, worst of both loops at vcm 0.34, 0.42 and 0.50 V (deg)
     - 68.9
     - 71.4
     - 67.1
   * - vref
     - output resistance at 1 kHz, worst (ohm), against 71.6 for 0.001/(f Csc)
     - 21.6
     - 20.8
     - 25.8
   * - clkgen_seq
     - non-overlap phi2 to phi1 (ps)
     - 972
     - 1227
     - 791
   * - clkgen_seq
     - non-overlap phi1 to phi2 (ps)
     - 217
     - 299
     - 154
   * - clkgen_seq
     - phi1 rise after CLK (ns)
     - 1.27
     - 1.63
     - 1.00
   * - cmp
     - offset (nominal, mV) at vcm 0.34, 0.42, 0.50 V
     - -0.08, -0.09, -0.09
     - -0.07, -0.08, -0.08
     - -0.08, -0.09, -0.09

The cmp bench at typ with 30 mismatch samples gives an offset sigma of 1.13 mV at vcm 0.42 V,
and 1.67 and 1.68 mV for the copies at 0.34 and 0.50 V, against a design goal of 1.3 mV and the
specification's 2 mV. The NMOS-input StrongARM decides correctly over the whole common-mode range,
so no PMOS pair was needed.

Failures met
------------

Each entry gives the cause and the fix.

- **Sequence in clkgen.** The phase sequence of the first cut lived in clkgen
  as a one-hot ring of kit flops, which forced most of the smallest time steps. The sequence is
  now in ``cal_sar``, and clkgen makes only phi1 and phi2.
- **Settle cycle too short for a registered decision.** A decision registered on the edge after
  the strobe leaves the new code one cycle late, and a half-cycle strobe leaves 20 ns to settle.
  The decided bit now follows the comparator's latch combinationally during the strobe cycle.
- **Dump with the previous cycle's polarity.** phi1 rose about 0.3 ns after the clock edge, at the
  same time as the logic's new ``sel_p`` and ``sel_n``, so each change of polarity began with a
  short dump into the node just left (P fell 28 mV at a P to N change). A delay cell in the
  feedback to phi1's NOR now holds phi1 back until 0.5 to 0.9 ns after the edge.
- **vcm loaded by the SC resistor and the resets.** Dumping Csc into vcm and resetting P and N to
  it moved vcm by 20 to 65 mV a trial, because vcm is the high-impedance diode of idac. The SC
  resistor now uses only vtp and vtn, and P and N are reset to the replica's dump diode.
- **Reset to the local vcm.** Resetting P and N to the replica's vcm diode pulled the ladder's
  centre 33 mV away from the replica's trip point, and it had not recovered when integration
  began.
- **Reference ripple.** With 9.6 pF on vtp and vtn, the 0.25 pC that each dump draws, in a
  pattern that changes over the five cycles of a trial, moved both by about 15 mV. A MOS decoupling capacitor of about
  45 pF was added to each (NMOS to VSS on vtp, PMOS to VDD on vtn, which stay inverted at every
  corner), and the buffers' Miller capacitors were raised to keep the phase margin.
- **Incomplete dumps at slow_cold.** With 2 um NMOS switches, Csc's top plate had not reached N
  and its bottom plate had not reached vtp by the end of phi1 at slow_cold (0.54 V against
  0.52 V, 0.56 V against 0.61 V), because levels near 0.5 V leave either device about 0.1 V of
  overdrive at 1.14 V. The N packet was short and the loop settled 13 % below its target. The
  switches to N and vtp are now wide transmission gates.
- **P and N reset through the dump diode only.** Both hold nodes went to the dump diode through
  two 4 um NMOS in series, so their difference decayed with about 7.5 ns at typ and was left at
  several percent after the 19 ns of phi2, and each decision inherited part of the last one.
  Doubling the hold capacitors moved the balance from 8.6 % to 12.8 % above the target at typ,
  which pointed to the reset. P and N are now also shorted to each other through wide switches.
  With that short at half the width the transient took 113 s (typ) and 117 s (slow_cold) of CPU,
  but the codes moved from 0 to 1 and from 31 to 37, so the full width stays.
- **Loop balance against the DC Gm (open).** The loop does not yet balance at the Gm that the
  operating-point measurement of the cal bench gives. At slow_cold it stops at code 31 where the
  replica is 11 % below its target. With a Csc scaled up by 1.25 at typ, so that the search lands
  inside the DAC's span, it settled 6 to 7 % below the target while the dumps were slow, and
  moving the dump from the start to the middle of each cycle moved that to 7 % above. Each dump
  moves P or N by about 70 mV, and the packet's dependence on the hold node's voltage, the
  replica's output conductance and the charge injection of the wide dump switches are the terms
  of that size that we have not separated. A cascode between the replica's output and the
  steering, biased at the trip level, would remove the second. These runs were made before the
  P to N short was added and are not repeated here. At slow_cold the whole circuit (top) found
  code 3 and the loop-only deck code 31, so the loop's decisions there are near balance over a
  wide span of codes and follow small differences between the decks (the filter's load on vbp,
  vtl and vcm, the supply ramp, and xtrtol).
- **Steering after phi1.** d_cosim delays the logic's outputs by 1 ns unless told otherwise,
  so sel_p and sel_n crossed 0.4 V 1.27 to 1.31 ns after the rising clock edge, while phi1 rose
  0.78 ns (fast_cold) to 1.07 ns (typ) after it (loop deck with the DAC pins held, scratch copy
  not kept). For the first 0.25 to 0.5 ns of every phi1 the packet went to the previous
  cycle's node, more of it where the switches are fast. That put the fast corners 31 to 34 %
  high and happened to bring typ within 0.8 %. The model now gives the logic the clock-to-output
  of a kit flop, 0.3 ns (0.19 to 0.36 ns in the typical library), in the loop deck and in top.
  The steering then settles before phi1 at every corner. The fast corners land at code 0, the
  end of the DAC's span, 6.1 and 9.4 % high, and typ 6.5 % low (cal, schematic). With
  one delay cell the steering led phi1 by only about 0.2 ns at fast_cold (the edges measured
  with the 1 ns delay, less 0.7 ns), so clkgen now holds phi1 back by two delay cells. phi1
  rises 0.27 ns later at fast_cold (clkgen_seq: 0.89 ns after its buffered clock, 1.00 ns at
  fast_hot, 1.63 ns at slow_cold), and the cal bench finds the same codes at typ and fast_cold.
- **Loop balance below the DC Gm.** With the steering in order, the loop lands 4.7 to
  6.5 % below the operating-point Gm at typ and the slow corners. Held-code runs at typ (code
  22, before the steering was mended) put the replica's charge over the twelve cycles of each
  polarity 6 % below its operating-point Gm times dV, while the packets were 5 % below 3 Vt Csc.
  The part of the replica's current that flows into Csc while phi1 joins it to P or N, and is
  erased in the next phi2, is one term of that size; the others are not separated yet. Ideal
  switches in the SC path moved the typ balance by about 20 codes, so the MOS switches matter
  as well. With an ideal transconductor in place of the replica's gm_pos (a scratch copy at typ,
  code 16, steering in order), P - N ends each trial at +2.0 mV for 233.9 uS and +23.7 mV for
  251.5 uS, so the SC side balances near 232 uS, 7.7 % below the design's 18 f Csc. The bias
  therefore lies in the SC resistor, not in the replica. With ideal switches as well, the
  charge through the steering over the twelve cycles of each polarity is 5.30 pC against the
  6.04 pC of 6 Vt Csc, 12 % short, while the ideal transconductor delivers 5.93 pC as
  computed. The node voltages over a trial (same copy) show the cause. Each dump is Csc in
  series with the hold capacitor, so P ends it about 30 mV below vcm and N about 37 mV above,
  and the packet, Csc (3 Vt + V_P - vcm), falls by that. The design's 18 f Csc had taken the
  hold node as fixed. With the share of the replica's current that Csc takes during phi1, both
  MIM ratios give 0.898 of 18 f Csc, 226 uS, which the run with ideal switches reproduces. Csc
  and the slope units are now 9.4 % larger, which moved the cal bench to -1.22 % at typ (code
  21) and +2.00 % at slow_cold (code 55) in a scratch copy.
- **Loop balance under mismatch.** In 20 mismatch samples at typ the loop settled from -5.97 to
  +6.05 % of the target (samples 20 and 2), with every code inside the DAC's span. Held-code
  loop decks with current probes on the steering and the dump switches showed that the SC
  packets per volt of dV were the same in every sample, and that the replica's charge in the
  loop matched its operating-point Gm about as well as without mismatch. The operating-point Gm
  itself moved with the replica's rail. The replica sources its output current from hr in a
  P phase and sinks it to VSS in an N phase, so the current-fed rail stepped by 6.8 to 18.9 mV
  between the phases (samples 19 and 8, 10.7 mV without mismatch), and the local vcm diode and
  the ladder centre followed it by 2.5 to 7.0 mV. The swing at the replica's input (tapp in P
  against tapn in N) shrank by 4 to 11 %. The cal bench divides by that swing, while the
  packets do not see it. The error followed the step: samples 2 and 8 (16.4 and 18.9 mV) came
  out 6 % high, samples 5, 19 and 20 (7.5, 6.8 and 7.0 mV) 4 to 6 % low. The large steps came
  with vtl at the bottom of its range (0.02 and 0.06 V in samples 2 and 8, where the gain trim
  is off), and sample 20 had vtl at 1.00 V. With hr held by an ideal source in both the loop
  deck and the operating points, samples 0 (no mismatch) and 2 balanced within 0.7 % of each
  other, against 5.8 % with the rail free.

  The complement now keeps the rail's current constant over the chop. Its first cut had the
  load diode on hr, which only halved the step. Taking the ladder centre off the local vcm diode
  instead removed the shrink but not the spread (5.2 % between samples 0 and 2), because the
  step then moved the replica's trip point against a fixed input and grew to 26 mV. With the
  complement the step in the operating points fell to 0.1 to 2.4 mV, and the balance of samples
  0, 2, 8 and 20 in held-code decks spread over 3.4 %, where the cal bench had spread them over
  12 %. The operating-point Gm at a given code is
  about 10 % lower without the step, so Csc and the slope units grew by 12.5 % and the codes
  moved up, from 21 to 31 at typ and from 55 to 63 at slow_cold, while the fast corners left
  code 0 and came within 0.5 % of their targets.
- **Calibration benches started from code 0, on the loop alone.** d_cosim's outputs are 0 V in
  the operating point, so every calibration transient began at code 0 with settle low, 30 ns
  before the release, and vtl was still moving by tens of millivolts through the first trials.
  The benches also took their code from the loop deck, not from the whole core. The
  calibration now runs on the whole core, from an operating point in which the outputs that
  reset raises are held at VDDD, so it is the settled reset state, and RST_N is released 2 us
  later. vtl moves by under 0.03 mV over the last 200 ns of that reset at every corner.
- **Decisions taken while P was kicked.** The P side of the P to N short and both reset
  switches closed on settle, which rises with the strobe, so P - N moved by 7 to 11 mV within a
  nanosecond of the strobe while the comparator decided (whole-core runs at slow_cold, slow_hot
  and typ), and the codes followed sub-nanosecond timing. With the logic's pins driven from the
  bridges, with or without kit buffers for the flops' outputs, the whole core found 55 and 47
  at slow_cold and slow_hot, 3 to 6 codes below the balance (cal -5.6 and -4.9 %), while a deck
  with other pin and clock drivers found 59 and 53. Every switch on P and N but the steering
  now closes on rs, which is settle (delayed by two cells) and phi2, the short is one symmetric
  gate, and the strobe reaches the comparator two delay cells after the steering opens. Both
  drives then find the same codes at slow_hot, typ and the fast corners (53, 33, 5 and 0), and
  cal reads -1.9 to +1.1 % at the five corners.
- **vtlgen's test stages on a 52 pF rail.** They showed almost none of a 16 LSB step 40 ns
  after it (``vtl_step`` at typ and slow_cold: their gain 0.1 % off at 40 ns and 0.7 % at 80 ns), so
  vtl began to correct only once the next trial had started. They now sit on a header of their own
  with 2.5 pF. ``vtl_step`` then reads vtl 8 to 14 mV from its final value 40 ns after a 16 LSB
  step (15 to 17 mV before) and the stages' gain 1.4 to 1.7 % off, an error that the replica
  had before as well but the slow rail hid. The loop's crossover (1.7 to 5.1 MHz, ``vtl_loop``)
  still leaves vtl short of 0.1 LSB 40 ns after a 16 LSB step.

