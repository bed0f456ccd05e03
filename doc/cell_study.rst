Cells against their pole set
============================

The four all-pass cells are sized by ``synth/size_cells.py`` from the unit two-ports measured at
typ and code 32, scaled to the calibrated gm. With the unit of 0.25 um devices (PMOS 6 um, NMOS
1.5 um) each cell fitted alone missed its section by 30 to 102 % and the unit-model chain read
1159 ps of linearity error. We looked at what holds the cells back, in the unit, in gm_pos and in
the fit itself. Every figure below is from the schematic at typ, code 32 for the unit
measurement, unless a table says otherwise. Figures marked unit model come from the script's
nodal model of the chain (inbuf, four cells, outbuf into 150 fF), not from a transistor AC run.

The outcome is a unit with a 0.13 um PMOS and a fit that moves all four cells together. In the
unit model the chain then reads 17 ps, 2.47 ns and 0.18 dB, and on transistors at typ it reads
59 ps, 2.48 ns and 1.29 dB once inbuf's coupled input sits at vcm. With that input at its own
DC level, as the ``filt`` bench finds it, the chain reads 960 ps (see Transistor runs).

The unit
--------

An inverter unit sits on a current-fed rail, so its rail voltage is set by the current density
and the geometry. We swept the current of one diode-connected unit and one unit under test on an
ideal rail (tt, 27 C), and read each point where the rail equals that of the present unit at
code 32 (0.876 V). Figures are per 0.25 mS of gm, so the width drops out. I is the unit current
for 0.25 mS at that rail voltage, and fT is gm over 2 pi Cin.

=====  =====  =====  =====  ========  =========  ========  ======  ========
Ln     Lp     Wp/Wn  trip   Cin (fF)  Cout (fF)  gds (uS)  I (uA)  fT (GHz)
(um)   (um)          (V)
=====  =====  =====  =====  ========  =========  ========  ======  ========
0.25   0.25   4.0    0.426  15.92     4.81       9.24      8.17    2.50
0.25   0.25   2.0    0.405  13.51     4.17       10.04     8.19    2.95
0.3    0.3    4.0    0.418  19.14     4.87       8.55      8.64    2.08
0.2    0.2    3.0    0.429  12.52     4.67       10.64     7.54    3.18
0.16   0.16   4.0    0.452  12.59     5.76       11.84     6.83    3.16
0.13   0.13   4.0    0.469  12.93     7.04       14.15     6.26    3.08
0.13   0.13   2.0    0.452  11.00     6.01       14.58     6.26    3.62
0.13   0.25   2.0    0.448  18.58     6.90       11.13     6.58    2.14
0.16   0.25   2.0    0.431  15.63     5.49       11.04     7.12    2.55
0.25   0.18   2.0    0.408  10.24     3.82       10.95     7.96    3.88
0.25   0.15   2.0    0.410  8.83      3.61       12.09     7.81    4.51
0.2    0.13   2.0    0.422  7.99      3.82       14.10     7.24    4.98
0.25   0.13   2.0    0.413  7.78      3.40       13.66     7.69    5.12
0.25   0.13   1.5    0.404  7.72      3.32       13.80     7.69    5.15
0.3    0.13   2.0    0.408  8.03      3.24       13.29     8.01    4.96
0.35   0.13   2.0    0.405  8.51      3.19       13.01     8.23    4.68
0.5    0.13   2.0    0.404  10.58     3.26       12.45     8.65    3.76
=====  =====  =====  =====  ========  =========  ========  ======  ========

- Short devices raise the threshold (halo), and a short NMOS must then be made so wide to keep
  the rail down that it gives back the capacitance it saves.
- The PMOS holds most of the gate area. A 0.13 um PMOS with a 0.25 to 0.3 um NMOS halves Cin
  and cuts Cout by 30 %, at 45 % more output conductance.
- A P/N ratio below 2 gains little and lowers the trip point.

We took PMOS 3.8 um x 0.13 um and NMOS 1.9 um x 0.25 um a unit. A first point at 3.5 um and
1.75 um put the rail 3 mV over its headroom at slow_cold. In the cells, measured as
``size_cells.py`` does:

=========================  =========  =========  ======  =========  ========  ==========
unit                       rail at    gm at      Cin     Cout       gds       slow_cold,
                           code 32    code 32    (fF)    (fF)       (uS)      code 63
                           (V)        (mS)                                    rail (V)
=========================  =========  =========  ======  =========  ========  ==========
P 6/0.25, N 1.5/0.25       0.876      0.250      14.86   4.38       9.40      1.015
P 3.5/0.13, N 1.75/0.25    0.881      0.263      6.89    3.01       13.86     1.043
P 3.8/0.13, N 1.9/0.25     0.871      0.270      7.23    3.19       13.89     1.033
=========================  =========  =========  ======  =========  ========  ==========

Cin, Cout and gds are per 0.25 mS. The last column is the ``unit`` bench at slow_cold, whose
headroom rule is 1.04 V with 100 mV across the header. The chosen unit leaves 107 mV there and
calibrates at code 52.

Note that the new unit gives 8 % more gm at a given code, so every calibrated code falls by about
six. The fast corners, where the search already stops at code 0, lose that much more of the DAC's
span.

Positive transconductor
-----------------------

gm_pos keeps its proportions (first stage 2.4 units, load 2, trip copy 1, second stage 1). We
varied the first stage and load at their ratio of 1.2 and set the lead for zero phase against
gm_neg at 0.75 GHz each time (``gm_pos_ac``, typ, k = 4, with vtlgen's replica and the bench's
rail scaled to match). Cin is per unit of k, and the droop is the real part of gm_pos/gm_neg less
one.

===============  =========  ==========  ==============  ===============  ===============
unit             first      lead W      Cin of gm_pos   droop at         droop at
                 stage/load (um)        (fF)            0.6 GHz (%)      0.75 GHz (%)
===============  =========  ==========  ==============  ===============  ===============
0.25 um          2.4/2      5.2         75.9            -18.6            -27.2
0.25 um          2.4/2      4.9         74.0            -18.3            -26.9
0.25 um          1.2/1      5.42        56.7            -24.4            -35.2
0.25 um          4.8/4      4.70        114.2           -15.6            -23.3
PMOS 0.13 um     1.2/1      3.53        34.6            -9.4             -13.8
PMOS 0.13 um     1.8/1.5    3.21        37.9            -8.6             -12.2
PMOS 0.13 um     2.4/2      3.10        42.5            -6.7             -10.0
PMOS 0.13 um     3.6/3      2.96        52.3            -4.8             -7.8
PMOS 0.13 um     4.8/4      2.89        62.6            -4.7             -7.6
PMOS 0.13 um     2.4/2      none        21.7            -5.1             -7.8
===============  =========  ==========  ==============  ===============  ===============

The 0.13 um rows use the 3.5 um and 1.75 um unit. The 0.25 um unit's present lead of 5.2 um
gives +2.27 deg at typ, and every other row is at zero phase within 0.1 deg. A trip copy of half a unit, or a
lead of half the length at twice the width, changed nothing that matters.

- The lead costs about as much input capacitance as it gives feed-forward capacitance, half of
  gm_pos's Cin with the faster unit. A lead can set the phase, but not the droop of the real part.
- Without the lead, gm_pos lags 16 to 20 deg and the lag moves 3.6 deg over the corners, so the
  lead stays.
- The proportions of 2.4/2 stay. A smaller first stage saves under 8 fF at 40 % more droop.

gm_pos against gm_neg at 0.75 GHz over the corners (``gm_pos_ac``, calibrated unit current):

===========  ==============  ===========  ==============  ===========
corner       0.25 um, lead   0.13 um,     0.13 um,        ratio at
             5.2 um (deg)    no lead      lead 3.27 um    10 MHz (%)
                             (deg)        (deg)
===========  ==============  ===========  ==============  ===========
typ          +2.27           -17.79       -0.03           -0.34
slow_cold    +0.57           -16.40       -0.05           -0.13
slow_hot     -0.26           -16.18       -0.66           +0.12
fast_cold    +5.59           -19.81       +0.52           -0.71
fast_hot     +3.95           -19.48       -0.56           -0.59
===========  ==============  ===========  ==============  ===========

The last two columns are the committed unit (PMOS 3.8/0.13 um) and its lead. Its phase holds
within -0.66 to +0.52 deg against the architecture's 0.5 deg, where the old unit spread over
5.9 deg. Its input capacitance is 45.1 fF a unit against 7.64 fF for gm_neg.

What binds the fit
------------------

We reran the fit of each cell alone with one bound relaxed at a time (a scratch copy of the
script, the measured units cached). Each row gives the worst ``|H/H_ideal - 1|`` of ap1 to ap4
and the unit-model chain.

============================  =====  =====  ======  =====  =========  =========  ==========
relaxed                       ap1    ap2    ap3     ap4    lin (ps)   swing      ripple
                              (%)    (%)    (%)     (%)               (ns)       (dB)
============================  =====  =====  ======  =====  =========  =========  ==========
0.25 um, none                 30.1   45.0   101.6   85.5   1159       3.10       1.88
kl0 40, kl1 120, kld 120      30.3   45.0   101.6   85.5   1154       3.10       1.88
kld 120                       30.1   45.0   101.6   85.5   1159       3.10       1.88
C_hp up to 2 pF               36.4   39.0   100.5   80.7   1071       2.61       3.95
MIM floor 0.1 fF              30.0   39.4   88.9    68.0   925        2.67       1.38
Gm1 up to 300 units           30.0   45.0   101.6   85.5   1164       3.07       1.95
Gm2 and Gm3 up to 300         32.0   40.3   81.3    63.1   773        2.43       1.57
damping diodes from 0.001     30.1   45.0   101.4   85.2   1159       3.09       1.83
all of these                  30.3   33.5   80.6    43.7   692        2.12       5.98
ideal gm_pos                  27.7   29.8   24.9    14.6   339        2.08       2.48
0.13 um, none                 21.5   24.4   19.4    9.4    246        2.39       1.69
kl0 40, kl1 120, kld 120      15.9   17.4   14.1    7.6    227        2.42       1.74
C_hp up to 2 pF               35.9   38.0   29.2    9.1    265        2.30       3.37
MIM floor 0.1 fF              21.2   24.2   18.7    9.3    252        2.42       1.63
Gm1 up to 300 units           21.5   24.4   19.4    9.4    246        2.39       1.69
damping diodes from 0.001     21.5   24.4   19.4    9.4    248        2.39       1.70
all of these                  21.6   24.2   18.6    6.8    204        2.40       3.38
gm_pos without its lag        22.6   25.0   20.3    8.8    241        2.36       1.84
ideal gm_pos                  19.3   21.6   16.0    8.4    233        2.42       1.59
unit capacitance x 0.01       5.3    6.7    6.6     0.3    85         2.59       0.59
unit gds x 0.01               25.6   29.2   21.0    9.4    261        2.31       2.71
============================  =====  =====  ======  =====  =========  =========  ==========

The 0.13 um rows use the 3.5 um and 1.75 um unit with its lead at 3.1 um. gm_pos without its lag
keeps its measured two-port but a real y21 at its 10 MHz value.

- With the 0.25 um unit the resonator binds. Gm2 and Gm3 sit at their bound and the MIM at its
  floor, because gm_pos's 76 fF a unit on node A keeps Gm2/C_A under the sections' w0 (ap3 and
  ap4). A faster unit is the only way out, and even an ideal gm_pos leaves 339 ps.
- With the 0.13 um PMOS no single bound binds, and neither gm_pos's lag nor the output
  conductance does. The worst cells are now ap1 and ap2, the slowest sections.
- In the 0.13 um chain with every cell ideal but one, ap1 alone gives 204 ps and ap2 232 ps,
  against 30 ps and 26 ps for ap3 and ap4. inbuf and outbuf with four ideal cells give 42 ps and
  1.5 dB, because inbuf's 3 mS output drives ap1's C_hp.
- ap1 fitted alone with capacitance-free, lossless units reaches 0.02 % unloaded and 18.4 % with
  ap2's input as its load. The next cell's C_hp and output-sum leg bind, not the units.
- Fitted alone, each cell takes its C_hp to the bound, which helps its own high-pass but loads
  the cell before it. That is why the C_hp relaxation makes ap1 and ap2 worse.

The chain fit
-------------

``size_cells.py`` now follows the fit of each cell alone with a fit of all four cells together
against the product of the sections, with a free gain and pure delay, inbuf and outbuf in place.
Its second step adds the chain's group delay error across the band. In the chain fit the output
sum may reach 40 units (kl0) and 120 (kl1, kld), and the node wire estimates are taken from each
cell's schematic. C_hp is now written to the cells as well, which the script did not do before.

======================================================  =========  =========  ==========
fit (unit model, typ, code 32)                          lin (ps)   swing      ripple
                                                                   (ns)       (dB)
======================================================  =========  =========  ==========
0.25 um, cells alone                                    1159       3.10       1.88
0.25 um, chain fit, kl0 up to 40, with the delay term   130        2.44       1.04
0.13 um (3.5/1.75), chain fit within kl0 12             148        2.32       0.66
0.13 um (3.5/1.75), chain fit, kl0 up to 40             52         2.54       0.17
same, then the delay term                               22         2.46       0.23
0.13 um (3.8/1.9), cells fitted alone up to kl0 40      240        2.40       1.86
same, then the chain fit                                75         2.40       0.44
0.13 um (3.8/1.9), chain fit with the delay term only   83         2.36       1.24
0.13 um (3.8/1.9), chain fit in two steps               29         2.45       0.24
same, wire estimates from each cell's schematic         17         2.47       0.18
======================================================  =========  =========  ==========

The last row is what ``size_cells.py --pos-units 6.4`` now does and what the cells were written
from. Over a common Gm scale of 0.90 to 1.10 its chain stays within 17 to 34 ps, 2.08 to 3.02 ns
and 0.58 dB in the unit model, where the cells fitted alone spread from 159 to 571 ps. The fit is local, so where it starts decides where it ends. Cells fitted alone within the
old output-sum bound are the best start we found, and the delay term only helps once the complex
fit has converged.

- Each cell now misses its own section by 43 to 96 % in place, and only the chain matches the
  product. The pole set's robustness to a common Gm scale and per-cell skew was shown for the
  sections, not for this split, so it must be shown again on the chain.
- The MIM at A and B sits at its 50 fF floor in every cell, so device capacitance is 69 to 86 %
  of node A and 41 to 79 % of node B against the 25 % that DR-10 allows. Calibration follows the MIM and the nodes
  follow the MOS corner, so w0 will move with the MOS capacitance over the corners.
- ap4's devices change with the unit, so its drawn layout no longer matches its schematic. Its
  extraction added 113 fF at a and 84 fF at b, a third of the new node A and two fifths of B.

Transistor runs
---------------

The cells written from the chain fit, with the new unit, at typ on the schematic:

==========================================================  ====  =========  =========  ==========
run                                                         code  lin (ps)   swing      ripple
                                                                             (ns)       (dB)
==========================================================  ====  =========  =========  ==========
``filt``, code from the calibration loop                    16    960        2.11       5.73
``cells`` AC deck, CAL_EN high so that inbuf's input is     16    58.7       2.48       1.29
at vcm
same, at the code that gives a unit 0.25 mS                 25    32.5       2.01       1.45
unit model, units measured at code 16                       16    18.2       2.91       0.57
unit model, units measured at code 26                       26    23.4       2.37       0.43
==========================================================  ====  =========  =========  ==========

The CAL_EN rows are the ``cells`` bench's own AC deck run by hand with that one source changed.
The ``unit`` bench finds its 0.25 mS target at code 25 at typ, while the calibration loop stops at
code 16, so the cells run about 9 % below the gm they were sized for. The same offset was there
with the old unit (code 32 against 21 to 22).

- With CAL_EN low, inbuf's coupled node settles where the leakage of its pseudo-resistors and
  its inverter's gates balances, 50 mV above vcm at typ (0.444 V against 0.394 V). The output
  sum's input leg couples each cell's output to the next at DC, so the offset runs down the
  chain and the cell outputs alternate between 0.29 and 0.45 V. With CAL_EN high every output
  sits within about 1 mV of 0.394 V. The old design shows the same offset (0.457 V against 0.402 V at
  code 5). The coupling time constant is far longer than any bench, but not than the time in
  use, so this is the filter's real state and not a bench artefact.
- |A/IN| peaks at 4.4 to 4.6 in ap1, ap2 and ap4 (1.6 in ap3 at code 25). Both fits give Gm1
  far more gain than the section needs and take a small A leg in the output sum, because that
  leg's gate loads A. A 100 mVpp input then swings A by about 450 mVpp, far past the 60 mV that
  keeps every device saturated. Neither fit bounds it in the committed script (see below).
- The damping diodes of ap3 and ap4 sit at their floor of 0.05 units, which draws devices of
  0.19 um (PMOS) and 0.10 um (NMOS), under the kit's minimum width. At that size the diode does
  nothing and can be left out.
- ``cells`` fits each cell's own f0 and Q, which no longer means much once the chain fit splits
  the response differently from the sections (ap1 f0 -25.6 % and Q +57.7 %, ap3 f0 +6.0 % and Q
  +94.2 % at code 16).

The ``unit`` bench at slow_cold with the new unit reads 1.0326 V on the rail and 107.4 mV across
the header at code 63, and the target code is 52 (11 from the top). At typ the target code is 25
(0.251 mS) with the rail at 0.859 V and vcm at 0.402 V.

We also tried a penalty on |A/IN| above 1.5 in both fits (a scratch copy of the script, not
kept). It holds A to 1.45 to 1.55 on transistors, but it makes Gm1 and Gm3 three times larger,
puts 0.6 to 1.2 pF of MIM at A and raises the cells' rail units from 302 to 780 in all.

=========================================  ====  =========  =========  ==========  ==========
run (CAL_EN high, typ, schematic)          code  lin (ps)   swing      ripple      rail units
                                                            (ns)       (dB)
=========================================  ====  =========  =========  ==========  ==========
committed cells                            16    58.7       2.48       1.29        302
committed cells                            25    32.5       2.01       1.45        302
with the penalty on |A/IN|                 16    59.7       2.47       2.25        780
with the penalty on |A/IN|                 25    78.7       2.12       2.41        780
=========================================  ====  =========  =========  ==========  ==========

In the unit model the penalty gives 33 ps, 2.45 ns and 0.25 dB. It trades a bounded swing for
power, ripple and linearity at the sized gm, so we did not adopt it. A bound that keeps the
section's own |A/IN| of one will need Gm1 and the output sum sized against each other rather
than a penalty alone.
