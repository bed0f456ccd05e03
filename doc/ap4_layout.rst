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
- channel 2 and the rail header (987/0.5 um in two pieces of 99 and 98 fingers) in an n-well on
  vdd.

Each device piece has Metal2 straps for its gate, source and drain. Vertical Metal3 drops join
them to Metal4 tracks in the channel next to their row. Sources go to the rail on the far side of
their row instead, so channel 1 carries only signal nets, and a and b are kept apart by the vtl
track. The drops of the two rows that share a channel take alternate 0.5 um slots and never meet.
Metal5 spines on the right join each net's tracks, tap strips and MIM feeds, and carry the port
labels (in, out, vbp, vtl, vdd, vss). The inner nets (a, b, x, h and the tracks of t, r and m) are
labelled as text only.

The cell is 273 by 95 um. The decoupling rows take about a quarter of it, and the MIM arrays a
fifth.

Matching
--------

- Gm2's output stage (s2 of gm_pos) and Gm3 are each split in two and placed ABBA in both rows.
  Both have 17 PMOS and 9 NMOS fingers, which cannot be split evenly, so the halves differ by one
  finger and the two centroids lie half a finger apart.
- gqa sits between the two halves of Gm1, and gqb's two halves sit around G_X, because the ratios
  Gm1/G_A and G_X/G_B set the zero cancellation and the high-pass corner.
- The devices on a and b sit at the right-hand end of the rows, next to the spines, which keeps
  their tracks short.

MIM arrays
----------

Each schematic MIM is drawn as an array of equal square units. C_A and C_B share one unit, so
their ratio is a count ratio.

=========  =================  =====  ===========  ===================  ========
capacitor  schematic (um)     units  unit (um)    drawn area (um2)     error
=========  =================  =====  ===========  ===================  ========
C_A        12.51 x 12.51      7      4.725        156.28               -0.14 %
C_B        19.489 x 19.489    17     4.725        379.53               -0.08 %
C_hp       12.84 x 12.84      7      4.855        165.00               +0.08 %
=========  =================  =====  ===========  ===================  ========

- C_A and C_B fill an array of nine columns and three rows, in the column order BABBABBAB, which
  is symmetric about the centre. Three sites inside it are dummies, so that every column is all
  A or all B. Each column is joined by a TopMetal1 strap and brought out in TopMetal2, A columns
  below the array and B columns above it. All bottom plates lie on one Metal5 sheet on vss.
- C_hp is one row of seven units whose bottom plates share a Metal5 sheet on x, and its top plates
  are joined on in.
- Each array has a ring of dummy units around it, on a vss sheet of its own for C_hp. Every dummy
  has both plates on vss, so LVS drops it.

The units carry more perimeter than one square plate. With the model's 0.04 fF/um of perimeter,
C_A and C_hp come out about 1.4 % above a single plate of the same area, and C_B 1.7 %.

Results
-------

``signoff run signoff/allpass4.toml`` gives the following for the drawn cell.

================================  =====================================================
check                             result
================================  =====================================================
DRC (kit KLayout deck)            no violation
LVS (Magic and netgen)            33 devices (parallel pieces merged) and 6 ports match
area (ap4.area_um2)               25887 um2
wiring (ap4.wiring_fF)            1275 fF, capacitance only
================================  =====================================================

The extracted wiring on the signal nodes is 113 fF on a, 84 fF on b, 80 fF on t, 49 fF on x and
45 fF on in (Magic, capacitance only), where the schematic estimated 11, 9 and 7 fF for a, b and
x. We found the share of each part by extracting the GDS again with the MIM arrays, the PMOS row
or the NMOS row cut away:

- the rows (finger strips against the gates, gate bars and straps) hold 60 % of a's and 42 % of
  b's, most of it on the wide gates of gm_pos's first stage and of Gl1,
- channel 1 and the spines hold about a quarter of each,
- the MIM arrays' straps, buses and feeds hold the rest, 15 % of a's and 31 % of b's.

The row ``ap4_f0`` (bench ``ap4_ac``) biases ap4 from an ideal current into one rail unit of
header, with vtl from vtlgen through its low-pass and outbuf with 150 fF as the load, and fits f0
where the phase of -out/in crosses -180 deg and Q from the group delay there (4 Q/w0). It compares
f0 with synth/cells.csv (0.75207 GHz, Q 2.1961). The extracted figures are from the signoff run
and ``signoff sim signoff/allpass4.toml ap4_ac --corner CORNER``, and the schematic ones from the
same command with ``--schematic``.

==========  ==========  ===========  ========  ======  =======  ===========  ========  ======
corner      unit (uA)   f0 (GHz)     f0 err    Q       peak     f0 (GHz)     f0 err    Q
            (cal)       extracted    (%)       extr.   of A/IN  schematic    (%)       sch.
==========  ==========  ===========  ========  ======  =======  ===========  ========  ======
typ         7.86        0.2697       -64.1     2.64    0.893    0.2963       -60.6     2.55
slow_cold   9.18        0.2873       -61.8     2.55    0.967    0.3158       -58.0     2.48
fast_hot    7.56        0.2509       -66.6     2.82    0.786    0.2756       -63.4     2.65
==========  ==========  ===========  ========  ======  =======  ===========  ========  ======

The row misses by a wide margin. The cell already sits 58 to 63 % low in f0 on the schematic,
because gm_pos's input and output capacitance and its loss of gm near 0.75 GHz were not in the
sizing, and the extraction moves f0 down by a further 9 %. The peak of A/IN is the extracted cell's, and the
schematic's peak at typ is 0.980.

Note that signoff reports the row as missed on the schematic, because the bench's bias and load
blocks (rail, gm_neg, vtlgen and outbuf) have no layout. ap4 itself is simulated from its
extraction in that run.
