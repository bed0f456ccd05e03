ap4 layout
==========

ap4 is drawn by ``layout/ap4.py``, a klayout.db script that places the kit's PCells
(sg13_lv_nmos, sg13_lv_pmos, cmim, rppd, ntap1, ptap1) at computed coordinates and joins them with
straight metal runs. ``make layout`` writes ``build/gds/ap4.gds``, and ``make layout-png`` draws
the picture below from it with ``layout/ap4_png.py``. The width, length and fingers of every device
come from one table at the top of the script, copied from ``design/*.sp`` at ap4's values of k.
A device that appears several times in the row lists is split into pieces of near equal fingers,
which LVS merges again, so a new size or k is an edit of that table alone.

.. image:: ap4_layout.png

Floorplan
---------

From the bottom, the cell contains:

- three rows of the rail's decoupling NMOS (60/72 um in six fingers, two to a row), each between
  substrate tap strips,
- channel 0 and gm_pos's lead resistor (rppd, 0.5/100 um, drawn straight),
- the vss rail, the NMOS row, channel 1, the PMOS row and the h rail, with the PMOS in an n-well
  on h that has its own tap strip,
- channel 2 and the rail header (1159/0.5 um in two stacked rows of 116 fingers) in an n-well on
  vdd. One row of 232 fingers would be wider than the signal rows and push the spines to the right,
  which would stretch every track in channel 1.

Both header rows drop to channel 2, and the Metal3 drops of the upper row pass over the lower row.

Each device piece has Metal2 straps for its gate, source and drain. Vertical Metal3 drops join
them to Metal4 tracks in the channel next to their row. Sources go to the rail on the far side of
their row instead, so channel 1 carries only signal nets, and a and b are kept apart by the vtl
track. The drops of the two rows that share a channel take alternate 0.5 um slots and never meet.
Metal5 spines on the right join each net's tracks, tap strips and MIM feeds, and carry the port
labels (in, out, vbp, vtl, vdd, vss). The inner nets (a, b, x, h and the tracks of t, r and m) are
labelled as text only.

The damping diodes are the narrowest devices (gqa is 0.15 um of NMOS and 0.31 um of PMOS, gqb 0.58
and 1.16 um, one finger each). On fingers under about 1 um the three straps cannot all sit over
the device, so the drain strap moves down and the source strap is placed below the device, with
its Metal1 strip extended to reach it. The kit draws NMOS under 0.3 um with widened contact ends,
so the gate bar is placed above those ends rather than above the channel.

The cell is 243 by 99 um. The decoupling rows take about a quarter of it, and the MIM arrays a
seventh.

Matching
--------

- Gm2's output stage (s2 of gm_pos) and Gm3 are each split in two and placed ABBA in both rows.
  s2 has 13 PMOS and 6 NMOS fingers, and Gm3 has 26 and 13. The PMOS of s2 and the NMOS of Gm3
  split into halves that differ by one finger, so their centroids lie half a finger off the centre.
  The other two split evenly.
- gqa sits between the two halves of Gm1, and gqb between the two halves of G_X, because the
  ratios Gm1/G_A and G_X/G_B set the zero cancellation and the high-pass corner. Both diodes are a
  single finger, so the partner is split around them.
- The devices on a and b sit at the right-hand end of the rows, next to the spines, which keeps
  their tracks short.

MIM arrays
----------

Each schematic MIM is drawn as an array of equal square units. C_A and C_B share one unit size,
so their ratio is a count ratio.

=========  =================  =====  ===========  ===================  ========
capacitor  schematic (um)     units  unit (um)    drawn area (um2)     error
=========  =================  =====  ===========  ===================  ========
C_A        5.903 x 5.903      1      5.905        34.87                +0.07 %
C_B        5.909 x 5.909      1      5.905        34.87                -0.14 %
C_hp       14.264 x 14.264    9      4.755        203.49               +0.01 %
=========  =================  =====  ===========  ===================  ========

- C_A and C_B sit side by side, one unit each, in the column order AB. The A unit is brought out
  in TopMetal2 below the pair and the B unit above it. Each TopMetal2 stub ends on a TopMetal2
  strap, and each strap meets its TopMetal1 feed through one TopVia2 over the feed's end; a stub
  has a TopVia2 at its lower end only where a TopMetal1 feed lies under it. All bottom plates lie
  on one Metal5 sheet on vss.
- C_hp is one row of nine units whose bottom plates share a Metal5 sheet on x, and its top plates
  are joined on in. Its unit is kept under 5 um, because at the 7 um pitch a larger unit brings
  the x sheet within Metal5 spacing of the dummies' plates. Eight units would be 5.045 um.
- Each array has a ring of dummy units around it, on a vss sheet of its own for C_hp. Every dummy
  has both plates on vss, so LVS drops it.

C_A and C_B are single plates and carry no extra perimeter. The nine units of C_hp carry three
times the perimeter of one plate, so with the model's 0.04 fF/um of perimeter C_hp comes out
1.5 % above a single plate of the same area.

Results
-------

``signoff run signoff/allpass4.toml`` gives the following for the drawn cell, and ``make test``
(tests/test_layout.py) the row of cuts.

================================  =====================================================
check                             result
================================  =====================================================
DRC (kit KLayout deck)            no violation
cuts landed (tests/test_layout)   every cut wholly inside both of its metals
LVS (Magic and netgen)            33 devices (parallel pieces merged) and 6 ports match
area (ap4.area_um2)               23979 um2
wiring (ap4.wiring_fF)            1249 fF, capacitance only
================================  =====================================================

The kit deck's TV2.c measures a TopVia2's enclosure from the via's edges that lie inside TopMetal1,
so a TopVia2 with no TopMetal1 under it at all passes there (the kit's run_drc.py with its maximal
rule set finds no error in the planted case below). The enclosure rules of the other cuts are
written the same way in the kit's rule decks (read, not run on a planted case).
``layout/cut_landing.py`` lists every cut that is not wholly inside both of the metals it joins;
tests/test_layout.py requires that it lists none for ``layout/ap4.py``, and that it lists the one
TopVia2 that tests/faults/ap4_unlanded_via.patch plants.

The extracted wiring on the signal nodes is given below (Magic, capacitance only). Each figure
sums every extracted capacitor that touches the node, as synth/size_cells.py counts it with
``--extracted``.

======  ==========  ====================================================================
node    total (fF)  largest parts (fF)
======  ==========  ====================================================================
x       76          30 to vss, 15 to h, 15 to a, 11 to in, 2 to m
a       105         32 to h, 31 to vss, 15 to x, 7 to t, 6 to vtl, 6 to b, 5 to m
b       49          17 to vss, 10 to h, 6 to a, 5 to vtl, 4 to t, 4 to m
out     53          22 to h, 14 to vss, 12 to in, 4 to a
in      51          21 to vss, 12 to out, 11 to x, 4 to h
t       58          22 to h, 16 to vss, 7 to a, 4 to b, 4 to r, 3 to vtl
======  ==========  ====================================================================

The spines stay where the decoupling rows put them, and the tracks on a, b and x are 9 to 18 um
shorter than in the cell drawn at the previous sizes. The Metal2 straps of the devices on a (Gm1's
drain, gl1's and s1's gates) grew with their fingers, so a carries about 25 fF more than the 80 fF
that the fit was given, x 6 fF more, b and out 5 fF more and in 3 fF less. t, which the fit
does not count, carries 20 fF more, because every device of gm_pos on it grew. Against about 52 fF of MIM at each node, the wiring on
a and b is large, and it moves f0 well below the schematic's (see the row below).

The row ``ap4_f0`` (bench ``ap4_ac``) biases ap4 from an ideal current into one rail unit of
header, with vtl from vtlgen through its low-pass and outbuf with 150 fF as the load, and fits f0
where the phase of -out/in crosses -180 deg and Q from the group delay there (4 Q/w0). It compares
f0 with synth/cells.csv (0.75207 GHz, Q 2.1961). The extracted figures are from the signoff run
and the schematic ones from ``signoff sim signoff/allpass4.toml ap4_ac --corner CORNER
--schematic``.

==========  ==========  ===========  ========  ======  =======  ===========  ========  ======
corner      unit (uA)   f0 (GHz)     f0 err    Q       peak     f0 (GHz)     f0 err    Q
            (cal)       extracted    (%)       extr.   of A/IN  schematic    (%)       sch.
==========  ==========  ===========  ========  ======  =======  ===========  ========  ======
typ         7.11        0.6362       -15.4     2.33    3.04     0.7714       +2.6      2.23
slow_cold   8.13        0.6902       -8.2      2.46    3.57     0.8404       +11.7     2.36
fast_hot    6.95        0.5848       -22.2     2.24    2.51     0.7065       -6.1      2.14
==========  ==========  ===========  ========  ======  =======  ===========  ========  ======

The row misses at every corner. The chain fit sizes the cells together against the summed group
delay, so ap4 is not its own section of synth/cells.csv, and its schematic, which carries no
wiring, sits 6 % low to 12 % high in f0. The extraction moves f0 down by a further 17 to 18 % at
every corner. The peak of A/IN is the extracted
cell's, and the schematic's peak at typ is 3.19.

Note that signoff reports the row as missed on the schematic, because the bench's bias and load
blocks (rail, gm_neg, vtlgen and outbuf) have no layout. ap4 itself is simulated from its
extraction in that run.
