Unit transconductor, cell rail and current DAC
==============================================

Every inverter of the filter is built from one unit, ``gm_neg`` with ``k = 1``, and every cell,
buffer and the replica side draws its current from one ``rail``: a DAC-biased PMOS header working
as a current source into a node of its own, decoupled by MOS gate capacitance. The DAC current
therefore sets the current of every unit, and the header takes up the supply range. All figures
below are from the schematic.

Unit
----

The unit is a PMOS of 3.8/0.13 um (two fingers, bulk on the rail) over an NMOS of 1.9/0.25 um (one
finger), both in moderate inversion. It gives 0.27 mS at code 32 and about 7.6 uA at typ, and
``k`` scales the widths and finger counts. The PMOS holds most of the gate area, so it is drawn at
the minimum length, which halves the unit's input capacitance against 0.25 um devices at the same
rail voltage, at 45 % more output conductance. A short NMOS would have to be made so wide to keep
the rail down that it gives the capacitance back (doc/cell_study.rst has the sweep). At slow_cold
and code 63 the rail reads 1.033 V with 107 mV across the header (``unit`` bench, schematic).

- The PMOS carries about half of the unit's gm, so the rail must stay a signal ground in band.

The tables of this page below were made with the previous unit (PMOS 6/0.25 um, NMOS 1.5/0.25
um) and have not been run again with the present one, except where a line says so.

Rail
----

The header is 10/0.5 um per unit of current (two fingers, 5 um2), a mirror of the master in
``idac``. Decoupling is an NMOS gate of 60 x 72 um, 51.5 to 55.1 pF on the rail at the calibrated
code over the five corners (unit bench, ``rail_cap_pf_cal``).

With 100 to 200 mV across it the header is at the edge of saturation, and its current depends
on its drain voltage. ``idac`` therefore holds its master at the same drain voltage as the
headers, so the ratio between them holds at every corner.

Current DAC
-----------

The bias current enters the diode ``XREF`` and is copied into a bank of PMOS units (``gp``).

- The four lower bits steer 56 + m units into node y (m = d3..d0), so one step is 1/56 of the
  first code of a segment. Every unit stays on and is steered either to y or to ground.
- The two upper bits select a segment gain of 1, 1.257, 1.58 or 1.987 through NMOS devices
  mirrored from y. The decode (t1 = d5 or d4, t2 = d5, t3 = d5 and d4) is made of transistors
  inside the block. Each segment ratio is the measured span of the 16 mantissa codes plus one
  step, so the DAC is monotonic with about one step at each segment boundary.
- The segment devices sink their current from node x, which is fed by the master (eight header
  units) and loaded by one unit. A seventh share of each segment device feeds one reference unit
  through a PMOS diode and mirror. A PMOS pair compares the unit's trip point on x with the
  reference unit's trip point, and drives vbp through a mirror of 12 against a fixed source. The
  loop makes the unit on x carry exactly the reference share, so x sits at the rail voltage of a
  unit, the master works at the headers' drain voltage, and every rail unit carries one eighth
  of the master current.
- vcm is the trip point of eight units on a rail of their own, fed by an eight-unit header from
  vbp, with 2 pF of MIM on vcm. That rail has no decoupling, so vcm follows a code step within
  a few ns.
- vtl comes from ``vtlgen vbp vcm vtl vdd vss``, the gain loop of the positive transconductor
  (``doc/gm_pos_bench.rst``). The tables below were made with a resistor divider standing in for
  it, before the two blocks were joined.
- A PMOS gate of 70 x 35 um on vbp sets the loop's dominant pole.

The bias block and idac draw 429 uA together at typ and code 32 (0.52 mW, operating point of the
unit bench's deck).

Ports
-----

=========  ===========================================  ============================
Block      Ports, in order                              Parameters
=========  ===========================================  ============================
gm_neg     in out vh vss                                k (units), default 1
rail       vbp vh vdd vss                               units (of current), default 1
idac       iref d5 d4 d3 d2 d1 d0 vbp vtl vcm vdd vss   none
bias       iref vdd vss                                 none (unchanged)
=========  ===========================================  ============================

Unit bench
----------

``benches/unit.sp`` (bench ``unit``) runs the bias block and idac at every code and feeds a rail
of two units, one of them diode-connected. The unit under test has its input and output held at
the trip point. The rail's voltage, the header's Vds, the unit current and the unit's gm at
10 MHz are printed. The target is 0.25 mS times the corner's MIM capacitance over its typical
value, read from a 30 x 30 um cap_cmim. Schematic figures:

==========  ====  ========  ========  ================  ========
Corner      Code  gm (mS)   Rail (V)  Header Vds (mV)   Unit (uA)
==========  ====  ========  ========  ================  ========
typ         0     0.182     0.822     378               5.30
typ         16    0.213     0.848     352               6.62
typ         32    0.248     0.875     325               8.27
typ         48    0.289     0.905     296               10.35
typ         63    0.332     0.935     265               12.82
slow_cold   0     0.152     0.921     219               3.68
slow_cold   16    0.178     0.942     198               4.59
slow_cold   32    0.208     0.965     175               5.74
slow_cold   48    0.242     0.990     150               7.20
slow_cold   63    0.279     1.015     125               8.92
slow_hot    0     0.161     0.853     287               5.25
slow_hot    16    0.189     0.881     259               6.56
slow_hot    32    0.220     0.912     228               8.20
slow_hot    48    0.256     0.945     195               10.28
slow_hot    63    0.296     0.980     160               12.76
fast_cold   0     0.218     0.769     551               6.34
fast_cold   16    0.254     0.794     526               7.91
fast_cold   32    0.295     0.821     499               9.86
fast_cold   48    0.341     0.850     470               12.32
fast_cold   63    0.391     0.880     440               15.19
fast_hot    0     0.222     0.704     616               8.46
fast_hot    16    0.259     0.737     583               10.57
fast_hot    32    0.301     0.772     548               13.21
fast_hot    48    0.349     0.809     511               16.51
fast_hot    63    0.399     0.848     472               20.40
==========  ====  ========  ========  ================  ========

The code that meets the target at each corner (same runs):

==========  =========  ===========  ====  ===========  ========  =========  ========  =======  ===========
Corner      MIM ratio  Target (mS)  Code  From 0 / 63  gm error  Unit (uA)  Rail (V)  VCM (V)  Largest LSB
==========  =========  ===========  ====  ===========  ========  =========  ========  =======  ===========
typ         1.000      0.2500       33    33 / 30      +0.38 %   8.40       0.877     0.426    1.13 %
slow_cold   1.100      0.2749       61    61 / 2       -0.27 %   8.69       1.012     0.496    1.16 %
slow_hot    1.100      0.2750       55    55 / 8       +0.14 %   11.45      0.962     0.473    1.16 %
fast_cold   0.900      0.2251       3     3 / 60       -0.12 %   6.64       0.774     0.373    1.10 %
fast_hot    0.901      0.2251       1     1 / 62       -0.14 %   8.60       0.707     0.343    1.11 %
==========  =========  ===========  ====  ===========  ========  =========  ========  =======  ===========

At slow_cold and the top code the rail is at 1.015 V and the header keeps 125 mV. The largest
step of gm between adjacent codes is 1.16 % (slow_cold), and the smallest is 0.37 %, so the DAC
is monotonic at every corner.

Unit AC bench
-------------

``benches/gm_neg_ac.sp`` (bench ``gm_neg_ac``) holds one unit at its trip point on a rail of two
units with the 52 pF decoupling, at code 32, through a 100 ohm source. Schematic figures:

==========  ==============  =====================  ======================  ====  ========  =========  =========
Corner      gm 10 MHz (mS)  Flat 10 MHz to 1 GHz   Phase 0.75 GHz (deg)    gds   Cin (fF)  Cout (fF)  Unit (uA)
==========  ==============  =====================  ======================  ====  ========  =========  =========
typ         0.248           0.12 %                 -6.6                    3.8%  15.8      7.1        8.14
slow_cold   0.208           0.09 %                 -7.5                    3.3%  15.0      7.1        5.69
fast_hot    0.301           0.17 %                 -5.8                    4.4%  16.6      7.2        12.80
==========  ==============  =====================  ======================  ====  ========  =========  =========

The phase is flat in the sense that the rail adds nothing: the lag follows ω Cgd/gm of the unit
itself (about 6 fF from input to output), rising from 0.1 deg at 10 MHz to 8.8 deg at 1 GHz at typ.

DAC settling, loop and start-up
-------------------------------

``benches/idac_step.sp`` steps the code from 16 to 32, 32 to 48 and 48 to 32, with 24 header
units of the replica side (drains held at VDD - 0.25 V) and the filter's low-pass (rppd of
0.5 x 40 um and a 50 x 50 um cap_cmim) on vbp. The error 40 ns after each step is given in LSB
of that step (a sixteenth of it), worst of the three. The time step was halved once in the same
run.

==========  ===========  ===========  ==================  ==================
Corner      vbp (LSB)    vcm (LSB)    header current      same, half step
==========  ===========  ===========  ==================  ==================
typ         0.036        0.037        0.038               0.038
slow_cold   0.021        0.021        0.020               0.020
fast_hot    0.045        0.046        0.048               0.049
==========  ===========  ===========  ==================  ==================

``benches/idac_loop.sp`` breaks the vbp loop at the gate of the pair device on x, across its
2 kohm gate resistor, with the same loads on vbp:

==========  ===========================  ========================  ===================
Corner      Phase margin, codes 0/32/63  Crossover (MHz), 0/32/63  Loop gain, code 32
==========  ===========================  ========================  ===================
typ         65.6 / 71.0 / 76.1           31.1 / 29.1 / 25.5        42.1 dB
slow_cold   65.5 / 73.6 / 84.1           27.3 / 23.3 / 13.1        40.7 dB
fast_hot    66.5 / 69.8 / 73.3           33.5 / 33.4 / 32.4        42.6 dB
==========  ===========================  ========================  ===================

``benches/idac_start.sp`` ramps the supply from 0 V in 100 ns with every node at 0 V, at code 32.
The replica-side header current 1 us after the ramp differs from its value at 5.1 us by 0.011 %
at typ, 0.041 % at slow_cold and 0.060 % at fast_hot. The bias block's own start-up row
(``start``) reads 0.005 %, 0.021 % and 0.025 % at the same corners.

Header matching
---------------

``benches/header_mc.sp`` (bench ``header_mc``, run with ``--samples 2`` at typ) holds 40 pairs of
a six-unit rail header (30 um2) and an eight-unit master (40 um2) at 8.4 uA a unit. The ratio
spreads by 0.84 % sigma, so a 30 um2 header alone gives about 0.63 % and 0.3 % needs about
130 um2, or 27 units. A cell's rail (about 140 units at 1.4 mW) meets it. Rails of fewer than
27 units do not.

Design failures met
-------------------

- **Segment boundaries of 2.3 % in gm.** With segment ratios of exactly 1 + 16/60, the first
  unit bench showed steps of 3 to 4 % in current at each boundary. The 16 mantissa codes spanned
  1.21 instead of 1.25, because the NMOS segment mirror and the headers lose about 12 % of each
  step to output conductance (the diode and the outputs sit at different drain voltages, which
  move with the code). Equal switch widths per unit did not change it, and 2 um mirror devices
  recovered little. The segment ratios are now set from the measured span plus one step, which
  brings every boundary under one step.
- **Corners pulled apart by the header's drain voltage.** With a diode master, the master sat at
  its Vsg (0.43 to 0.6 V) while the headers sat at 0.13 V (slow_cold) to 0.6 V (fast_hot), so the
  DAC's gain fell 12 % at slow_cold and rose 9 % at fast_hot against typ. slow_cold needed code
  63 and still missed its target by 3.7 %. The master now sits at a rail voltage, held by the
  loop, which brought slow_cold 6 codes closer to typ.
- **vbp dragged by the filter's low-pass.** A diode master of about 1 mS left 0.45 LSB (typ) and
  0.52 LSB (slow_cold) 40 ns after a 16 LSB step, because the 21 kohm, 3.8 pF low-pass draws
  current from vbp for about 80 ns. The loop gives vbp about 5 mS, which leaves 0.02 to 0.05 LSB.
- **Positive loop through vcm.** The first loop compared x with vcm. vcm moves against vbp
  through its own header, so the pair saw a second, positive loop with a gain of 23 inside the
  main one, and the broken-loop margin meant little. The reference now comes from the segment
  devices and does not depend on vbp.
- **Second pole at the output mirror.** The 24 um2 output mirror put a pole near 120 MHz on its
  diode. Shorter devices (0.5 um) raised the margin at code 0 from 52 to 66 deg.
- **vtlgen as a cell.** The sign-off command requires every subcircuit that idac uses to be a
  listed cell, so a stand-in divider was listed as ``vtlgen`` while the DAC was built alone. The
  gain loop's own schematic has replaced it.

Open items
----------

- **Span.** The calibrated code sits 2 codes from the top at slow_cold, 3 from the bottom at
  fast_cold and 1 at fast_hot, against 6. The DAC spans a gm ratio of 1.82 at typ with its
  largest step at 1.16 %, and the calibrated codes already use codes 1 to 61. Most of it is the RC
  product: the bias makes gm follow 1/R while the target follows C, and the wcs and bcs corners
  move both by 10 % in opposite directions (a gm ratio of 1.49). The bias current also rises
  42 to 44 % from 0 to 85 C where the unit needs about 30 %, which puts slow_cold 6 codes above
  slow_hot. We estimate that a bias resistor with a positive temperature coefficient in part
  would recover about 3 codes at each end. The rest needs a reference that follows the MIM more
  closely, because the 1.2 % step leaves no room for a wider span.
- **Device capacitance and output conductance.** A unit has 15.8 fF at its input and 7.1 fF at
  its output, and gds of 3.8 % of gm (typ, 4.4 % at fast_hot). On a 0.5 pF node, device
  capacitance stays within 25 % for about 5 units, and output conductance within 10 % of G
  (0.54 mS) for about 5 units' outputs. Transconductors of up to 12 units on one node exceed
  both, and a single-stage inverter at this current cannot meet both budgets with one length.
- **Header matching** below 27 units, as above.
