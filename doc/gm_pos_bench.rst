Positive transconductor and its gain loop
=========================================

gm_pos is built of gm_neg units on the cell's rail. A first stage drives node t, which is loaded
by a diode-connected inverter of the same kind, and a second stage of the same k as the gm_neg it
must match drives the output. Because every device is a unit at the same current density, the
first stage's gain is a size ratio and gm_pos/gm_neg holds over the corners. A triode NMOS on VTL
beside the load takes off what the size ratio leaves above one. It returns to r, a diode copy of
the trip point on the same rail, so it carries almost no DC current and does not move t.

vtlgen measures the same first stage, load and trim device at k = 1 with its inputs at
vcm + dV and vcm - dV and drives VTL until the difference of the two outputs equals the
difference of the two inputs, a stage gain of exactly one. Every figure below is from the
schematic.

The unit has since changed to a 0.13 um PMOS over a 0.25 um NMOS and the lead to 3.27 um a unit,
and gm_pos_ac then reads -0.66 to +0.52 deg at 0.75 GHz over the five corners (doc/cell_study.rst);
the tables below were not run again.

The tables below were made with the provisional unit (0.3 um devices) and rail (2 um/1 um header
units) before the blocks were joined, except the VTL loop table after joining. After joining,
the loop's amplifier bias and the test-level sources were still drawn as 2 um/1 um devices on
vbp, which the 10 um/0.5 um header units now set, so they carried about a tenth of their
current and ``vtl_loop`` at typ read 19.6 dB with a 0.1 MHz crossover. They are rail units
again. ``gm_pos_ac`` at typ (k = 4, calibrated current, schematic) now reads a ratio of
-0.33 % and +2.27 deg at 0.75 GHz, with the input capacitance 5.16 times gm_neg's.

VTL loop after joining, ``vtl_loop``, schematic:

==========  ==========  =========  ===========  =======
corner      unit (uA)   pm (deg)   ugf (MHz)    DC (dB)
==========  ==========  =========  ===========  =======
typ         7.86        85.1       4.54         45.7
slow_cold   9.18        77.8       7.03         43.4
slow_hot    11.44       81.9       5.87         42.4
fast_cold   5.87        85.3       3.44         46.1
fast_hot    7.56        89.0       2.61         42.9
==========  ==========  =========  ===========  =======

The rows vtl_loop_pm and idac_loop_pm of the project's configuration hold both bias loops to
60 deg at every corner. ``idac_loop`` reads 66.0 to 67.6 deg, worst at code 0.

Ports
-----

=========  =====================  ==========  =============================================
block      ports, in order        parameters  notes
=========  =====================  ==========  =============================================
gm_pos     in out vh vtl vss      k           vh is the cell's rail, vtl the filtered VTL
vtlgen     vbp vcm vtl vdd vss    none        own rail inside, vtl drives the replica and
                                              the filter's low-pass
=========  =====================  ==========  =============================================

gm_pos draws 6.4 units of rail current per k (stage 1 2.4, load 2, trip copy 1, stage 2 1), so a
cell's ``rail`` gets ``units`` of 6.4 k more for its gm_pos. vtlgen's rail carries 10.8 units.

Sizes
-----

=================  ===========================================  ==================================
device             size (gm_pos, per k)                         reason
=================  ===========================================  ==================================
first stage        gm_neg, k = 2.4                              gain above one before the trim  
load               gm_neg, k = 2, diode                         stage 2 a small part of Ct
trip copy r        gm_neg, k = 1, diode                         copy resistance below the trim's
trim               NMOS 5.4 um x 0.5 um, 2 fingers              vtl within 0.55 to 0.9 V
second stage       gm_neg, k = 1                                matches gm_neg of the same k
lead               2 x NMOS 5.2 um x 1 um in series through m   centres the residual phase    
m bias             rppd 0.5 um x 100 um to vh                   corner of m far below the band
=================  ===========================================  ==================================

vtlgen uses the same replica at k = 1 for each side and a resistor pair of rppd
0.5 um x 11 um (dV = 15 mV at typ). The error amplifier has two PMOS pairs of 64 um x 1 um with
their own one-unit tails, an NMOS mirror of 16 um x 4 um, and an output pair of 8 um x 2 um with
NMOS cascodes and a PMOS mirror of 32 um x 4 um. A Miller capacitor of 4 um x 4 um cap_cmim with
an rppd nulling resistor compensates it. The amplifier's bias comes from vbp through a low-pass of
about 0.3 us.

Testbenches
-----------

- ``gm_pos_ac`` (deck) puts gm_pos and gm_neg of k = 4 on one rail, holds their inputs and
  outputs at that rail's trip point, and takes VTL from vtlgen through the filter's low-pass
  (rppd 0.5 um x 40 um, cap_cmim 50 um x 50 um). It first reads ratio and phase at the nominal
  unit current of 9 uA, then sets the unit current so that a unit's gm is 0.2354 mS times the
  MIM capacitance against its typ value, which is what calibration does, and reads them again.
- ``vtl_loop`` (command) opens the loop in a copy of vtlgen at the replica trim gates and loads
  vtl with the calibration replica (gm_pos k = 8), the low-pass and four cells' gm_pos
  (k = 3, 5, 7, 9), each on its own rail.
- ``vtl_step`` (deck) steps the unit current by 25 % (16 LSB) with a 1 ns edge after the same
  calibration of the unit current, and reads the replica's gain 40 ns and 80 ns later.

vbp comes from a 2 um x 1 um PMOS diode fed by the unit current in every bench, and vcm from a
diode-connected gm_neg of k = 16 on its own rail.

Results
-------

gm_pos against gm_neg, ``gm_pos_ac``, schematic, k = 4:

==========  ======  =====  =======  ========  =======  ========  ===========  ======  ========
corner      unit    vtl    ratio    phase at  ratio    phase at  gm at        t rest  trim DC
            (uA)    (V)    (%)      0.75 GHz  at 9 uA  9 uA      0.6 GHz (%)  (mV)    (nA)
==========  ======  =====  =======  ========  =======  ========  ===========  ======  ========
typ         9.04    0.747  -0.26    -0.90     -0.26    -0.96     -23.1        0.20    46
slow_cold   14.25   0.897  -0.05    -2.62     -0.51    -0.55     -19.9        0.31    79
slow_hot    18.62   0.818  +0.44    -3.46     -0.34    +0.65     -19.4        0.29    66
fast_cold   6.83    0.650  -0.51    +2.72     -0.23    -1.12     -28.0        0.10    22
fast_hot    8.92    0.558  -0.32    +1.07     -0.31    +0.77     -27.4        0.09    16
==========  ======  =====  =======  ========  =======  ========  ===========  ======  ========

Ratio and phase are gm_pos over gm_neg at 10 MHz and its phase at 0.75 GHz. The 0.6 GHz column
is the real part of that ratio less one. The input capacitance of gm_pos is 4.7 to 4.8 times that
of gm_neg and its output conductance 1.12 to 1.18 times, at every corner.

MOS and MIM corners crossed, ``gm_pos_ac`` deck run by hand with the kit's corner libraries,
schematic, calibrated unit current:

=====================================  ======  =========  ===========
case                                   unit    ratio (%)  phase (deg)
                                       (uA)
=====================================  ======  =========  ===========
ss, 0 C, 1.14 V, res wcs, cap bcs      8.05    -0.58      +0.53
ss, 0 C, 1.14 V, res bcs, cap bcs      8.05    -0.73      +0.59
ff, 85 C, 1.32 V, res bcs, cap wcs     12.09   +0.05      -2.28
ff, 85 C, 1.32 V, res wcs, cap wcs     12.09   +0.39      -2.40
=====================================  ======  =========  ===========

VTL loop, ``vtl_loop``, schematic:

==========  ==========  =========  ===========  =======
corner      unit (uA)   pm (deg)   ugf (MHz)    DC (dB)
==========  ==========  =========  ===========  =======
typ         9.21        79.7       6.32         47.4
slow_cold   15.00       57.0       15.5         44.4
slow_hot    19.63       59.3       14.2         43.1
fast_cold   6.95        82.0       4.89         48.1
fast_hot    9.08        86.4       3.90         45.1
==========  ==========  =========  ===========  =======

Step of 16 LSB, ``vtl_step``, schematic:

==========  ==============  ==============  =============  =============
corner      gain error at   gain error at   vtl error at   vtl move
            40 ns (%)       80 ns (%)       40 ns (mV)     (mV)
==========  ==============  ==============  =============  =============
typ         +0.125          +0.64           -19.5          +17.1
slow_cold   +0.160          +0.32           -6.6           +4.6
slow_hot    +0.133          +0.32           -8.1           +4.8
fast_cold   +0.024          +0.72           -17.7          +15.6
fast_hot    -0.156          +0.65           -22.4          +19.4
==========  ==============  ==============  =============  =============

The gain error is that of the replica's measured gain against its value 500 ns after the step.
The typ run with the time step halved to 0.25 ns gives +0.1246 % and -19.48 mV, the same to the
digits shown.

A start-up run of the ``vtl_step`` deck by hand, with VDD ramped from 0 V over 1 us at a unit
current of 9 uA, settles vtl at 0.767, 0.887 and 0.585 V and the replica's gain within +0.6 % of
one at typ, slow_cold and fast_hot (schematic). vtl moves by less than 0.01 mV from 3 us to 6 us.

Five mismatch samples of ``gm_pos_ac`` at typ (schematic, calibrated unit current) give a ratio
of -14.7 to +5.1 % (sigma 8.0 %), a replica gain error of -9.3 to +5.5 % (sigma 6.8 %), a
phase of -2.8 to +6.6 deg, t resting -12.6 to +6.4 mV off its trip point and up to 2.5 uA in the
trim device.

Short devices at node t
-----------------------

Node t limits gm_pos twice. Its pole sets the lag that the lead must cancel, and the magnitude
loss at 0.75 GHz, which the lead cannot repair because it adds only susceptance. The block as
built with the 0.25 um units gives, in ``gm_pos_ac`` (schematic, k = 4, calibrated unit
current):

==========  =========  ===========  ================  ================  =========  ==========
corner      ratio_pct  phase_deg    ratio_600meg_pct  ratio_750meg_pct  cin_ratio  gout_ratio
==========  =========  ===========  ================  ================  =========  ==========
typ         -0.33      +2.27        -18.6             -27.2             5.16       1.14
slow_cold   -0.25      +0.57        -15.8             -23.3             5.14       1.13
slow_hot    +0.03      -0.26        -15.2             -22.7             5.12       1.11
fast_cold   -0.59      +5.59        -22.7             -32.9             5.20       1.17
fast_hot    -0.48      +3.95        -22.1             -32.1             5.17       1.14
==========  =========  ===========  ================  ================  =========  ==========

We tried to raise the t pole with shorter devices in S1, L and R, keeping S2 and the units of
the cells at 0.25 um.

Single devices, 1 um wide, at each corner's trip-point bias (Vgs 0.34 to 0.48 V, Vsg 0.37 to
0.51 V), schematic:

=========  ============  ============  ==========  ==========  ==============================
device     current at    current at    gm/Cgg      gm/Cgg      current ratio 0.13/0.25 um
           0.25 um, typ  0.13 um, typ  0.25 um     0.13 um     over the five corners
           (uA)          (uA)          (uS/fF)     (uS/fF)
=========  ============  ============  ==========  ==========  ==============================
NMOS       4.87          0.98          32.7        15.9        0.15 to 0.27
PMOS       1.35          1.58          10.3        23.0        0.63 to 1.71
=========  ============  ============  ==========  ==========  ==============================

The short NMOS carries a fifth of the current at the same gate voltage and has half the gm per
gate capacitance, so only the PMOS gains from a short channel. Its strength against the
0.25 um PMOS moves by a factor of 2.7 over the corners (0.97 to 1.12 at 0.2 um).

``gm_pos_ac`` at typ with the lead removed, schematic, k = 4, L of n1/1.2 units a k, vtlgen's
replicas resized to match:

=================================  ====  =========  ===========  ================  =========
S1, L and R                        n1    cin_ratio  phase at     ratio_750meg_pct  t_rest_mv
                                                    0.75 GHz
=================================  ====  =========  ===========  ================  =========
0.25 um units (as built)           1.2   1.44       -37.4        -31.2             0.3
0.25 um units (as built)           2.4   2.85       -30.5        -21.3             0.2
0.25 um units (as built)           4.8   5.68       -27.0        -15.9             -0.2
PMOS 0.13 um 5.1 um, NMOS 0.25 um  1.2   0.91       -26.4        -15.3             4.7
PMOS 0.13 um 5.1 um, NMOS 0.25 um  2.4   1.79       -19.8        -7.3              4.8
PMOS 0.13 um 5.1 um, NMOS 0.25 um  4.8   3.55       -16.2        -3.7              4.6
=================================  ====  =========  ===========  ================  =========

With the lead set for zero phase at typ, the 2.4-unit cases give a cin_ratio of 5.04 and
-26.9 % (0.25 um), 4.41 and -22.1 % (PMOS at 0.2 um, 5.72 um a unit) and 3.38 and -11.4 %
(PMOS at 0.13 um). The 0.13 um PMOS cases carry a 2.8 um x 0.13 um trim device. A trim
device at 0.13 um (1.4 to 5.4 um wide) cuts 1.5 to 2.6 deg of lag and needs vtl of 0.87 to
0.96 V at typ, against 0.75 V for the as-built trim.

Over the five corners the short devices do not track S2:

- PMOS at 0.13 um (n1 = 2.4, no lead): t rests -23.4 to +32.0 mV off S2's trip point and the
  ratio spans -6.9 to +8.2 %.
- PMOS at 0.13 um in S1 only, with L and R of the same kind as S2 (n1 = 2.4, no lead): the lag
  stays at 25 to 31 deg and the real part at -16 to -23 %, because L's capacitance is unchanged,
  while t rests -12.3 to +16.7 mV off and the ratio spans -2.2 to +1.6 %.
- PMOS at 0.2 um (5.72 um a unit, no lead): t rests -2.4 to +6.1 mV off and the ratio spans
  -0.3 to +1.0 %. With the lead set at typ the ratio spans -0.56 to +0.66 % and the phase -1.58
  to +2.00 deg, against -0.26 to +5.59 deg as built. Such a unit draws 0.98 to 1.05 times the
  current of a 0.25 um unit at the same rail voltage, so a cell's rail and the replica's would
  move by different amounts.
- PMOS and NMOS at 0.13 um (3.12 um and 3.3 um a unit, trip point matched at typ): with n1 = 2.4
  the first stage stays below unity gain at four corners (vtl at its floor, replica gain -1.8
  to -5.5 %). With n1 = 3 vtl runs above 1 V at the slow corners, t rests -22.3 to +19.5 mV off
  and the ratio spans +2.1 to +13.3 %. These units draw less than a rail unit, so the calibrated
  unit current at typ falls from 7.7 to 5.6 uA.

An offset at t reaches S2 as an input offset, which raises a 0.25 um unit's gm by 0.28 % at
5 mV and 0.69 % at 10 mV (typ). A short unit that does not draw exactly one rail unit at every
corner also moves its rail, and with it every gm_neg on that rail, by an amount that differs
from cell to cell and from the replica.

We kept the 0.25 um units. No sizing we ran meets a cin_ratio of at most 1.6 and a real part
within -8 % at 0.75 GHz together while t is loaded by a diode. The runs above fit a lag of
tan(phi) = 0.43 + 0.40/n1 for 0.25 um units and 0.22 + 0.33/n1 with the 0.13 um PMOS, because
the load's own gate and drain capacitance stays on t however large S1 and L become. With
0.25 um units the lag tends to 23 deg and the real part is still -15.9 % at n1 = 4.8. With
the 0.13 um PMOS, n1 = 2.4 reaches -7.3 % without the lead and -11.4 % with it, and the input
capacitance of S1 alone is then 1.79 times gm_neg's.

The cells' nodal fit (``synth/size_cells.py --pos-units 6.4`` at typ and code 32, without
``--write``) shows how much of the cells' problem lies in gm_pos. The table gives the worst
error of each cell against its section, with gm_pos's measured two-port or an ideal one (no lag,
no reverse transfer, input capacitance a multiple of gm_neg's).

================================================  =====  =====  ======  =====
gm_pos in the fit                                 ap1    ap2    ap3     ap4
                                                  (%)    (%)    (%)     (%)
================================================  =====  =====  ======  =====
as built, measured                                30.1   45.0   101.6   85.5
PMOS at 0.2 um, lead at typ, measured             30.6   32.9   61.3    41.1
PMOS at 0.13 um, lead at typ, measured            29.3   31.2   27.6    17.4
ideal, input capacitance 5.2 times gm_neg's       28.5   30.5   65.6    38.0
ideal, 3.0 times                                  27.5   29.2   25.5    16.0
ideal, 1.6 times                                  27.4   29.1   24.6    15.1
ideal, none                                       27.5   29.7   24.2    14.5
================================================  =====  =====  ======  =====

Below about 3.4 times gm_neg's input capacitance and -11 % of real part at 0.75 GHz, gm_pos no
longer sets the fit. In every case of the table the MIM at A and B sits at its 50 fF floor and
the damping diodes at or near theirs, so the units' own capacitance and output conductance at A
and B already exceed what each section allows.

With an ideal gm_pos (1.6 times) the output sum runs out first, and its input leg kl0 sits at
its bound of 12 in all four cells. With the output sum's units (Gl0, Gl1, Gld) made ideal, ap1
and ap4 reach 5.7 and 5.2 %, against 16.7 and 14.9 % with the resonator's units (Gm3, Gqa,
Gqb) ideal and 18.8 and 16.2 % with the high-pass units (Gx, Gm1) ideal. Without the next
stage's load at the output they reach 10.3 and 9.6 %. The fit reaches 0.06 % only when gm_neg's
excess phase and its input and output capacitance are all removed, with wider bounds on the
elements. The fit is a local search from six starts, so these figures can move by a few %
between similar cases.

Units with a 0.13 um PMOS (5.1 um) in every gm_neg and gm_pos give 24.6, 27.6, 22.9 and
13.8 %, because the unit's gm/gds falls from 26.6 to 18.6 as its input capacitance falls from
14.9 to 8.5 fF.

What is met and what is not
---------------------------

- gm_pos/gm_neg holds within 0.51 % of one at the five corners, at 9 uA and at the calibrated
  unit current, and within 0.73 % in the four crossed cases. This meets the 1 % target of DR-17
  at the corners, without mismatch.
- The trim device carries 16 to 79 nA at a t offset of 0.1 to 0.3 mV, against 7 to 19 uA a unit,
  which is the aim of DR-26. Under mismatch it carries up to 2.5 uA.
- The loop's phase margin is 57 to 86 deg with the real load.
- The residual phase at 0.75 GHz misses the +/-0.5 deg target. At the nominal unit current it
  spans -1.1 to +0.8 deg, and once the unit current follows the MIM it spans -3.5 to +2.7 deg
  (0.3 um units) or -0.26 to +5.59 deg (0.25 um units, table above).
- VTL misses the settling target narrowly. The replica's gain is within 0.16 % 40 ns after the
  step, against 0.1 %, and drifts to 0.3 to 0.7 % at 80 ns while the bench's vbp settles.
- The magnitude of gm_pos falls 19 to 28 % below gm_neg at 0.6 GHz, and its input capacitance
  is 4.8 times larger (15 to 23 % and 5.1 to 5.2 times with the 0.25 um units). Neither is a target here, but both move the cells' w0 and Q.
- Under mismatch the ratio is not held (sigma 8 %).

Design failures and fixes
-------------------------

- **Lag at t with gm_neg units.** Node t carries the load's gate and the drains of 4.4 units per
  k, so its pole sits near 1.2 GHz and gm_pos lags 32 to 37 deg at 0.75 GHz without a lead
  (``gm_pos_ac``, lead shrunk to 0.2 um, calibrated current). A larger load lowers it only
  slowly, because the load's own gate and drain capacitance set a floor. An early sweep at 9 uA
  with a load of 2, 4 and 8 units per k gave 35, 30 and 28 deg. Short devices at t
  (0.13 um, the same W/L) cut the lag to 15 to 18 deg, but their current against the 0.3 um
  units changes from 0.24 to 0.73 over the corners at a fixed rail voltage, which puts the lag
  and the untrimmed gain out of step with gm_neg. We kept 0.3 um units everywhere.
- **Lead against lag (open).** The lead is two NMOS gates in series from in to out. With its
  middle node at the rail the devices sit in moderate inversion. Biased from vdd instead they are
  in strong inversion, but at the calibrated current the residual spread grew from 5.4 to
  8.4 deg, so that was dropped. The remaining spread does not come from the capacitances, which track. A capacitive lead adds
  a fixed fraction of gm in quadrature, while the lag is a pole whose omega tau scales as 1/gm.
  When calibration moves gm by 10 % with the MIM, omega tau moves from 0.66 by 10 %, and the sum
  moves 2.6 deg. The crossed runs show it: the residual follows the MIM corner, not the MOS
  corner. A residual within 0.5 deg needs omega tau near 0.3, a t pole near 2.5 GHz, which these
  units cannot give.
- **Four-input pair compares common modes.** With one tail for all four inputs, the 6 mV between
  the replica's output centre and vcm moved the balance by 5 %, because a pair in weak inversion
  splits its current exponentially. Each pair now has its own tail.
- **Shared trip copy.** With one copy r for both replica sides, the two trim currents cancel in r
  and the replica saw a stronger trim than gm_pos, whose r moves with t. The DUT then read 2 %
  off the replica. Each side now has its own copy of k = 1, and r in gm_pos has no decoupling,
  so that both behave alike from DC through the band.
- **Output stage offset.** A single NMOS output stage fed by a vbp mirror needed a d2 different
  from d1 by up to 42 mV, which divided by the first stage's gain of 20 left 2 to 5 % of gain
  error that changed with the corner. The output stage is now a second pair on d1 and d2 with a
  PMOS mirror, so the first stage needs no offset at any vtl.
- **Tails in triode at the slow corners.** At slow_hot and 18.6 uA a unit, vbp falls to 0.26 V
  and the vbp-gated tails kept 0.11 V against 0.2 V needed, so the two pairs' currents differed
  by 3.5 %. The tails now take their gate from a wide PMOS diode in weak inversion.
- **Test level.** dV scales with the unit current and the rppd corner. At 25 mV nominal it
  reached 54 mV at slow_hot, where the replica's gain over +/- dV differs from its small-signal
  gain. We set 15 mV. The remaining difference, about 0.5 %, is taken out by making the second
  pair's tail 0.5 % wider.
- **Bias points between rails.** With its input at vcm from another rail, the bench's gm_pos sat
  3 to 6 mV off its own trip point. Its second stage then worked off trip, which cost 1 % of gain,
  and the trim carried 300 to 800 nA. In a cell every gm_pos input sits at its rail's trip
  point, so the bench now holds the inputs there. The result is that the ratio depends on the
  trip points of different rails agreeing within about 2 mV (0.2 % a mV here), so each rail's
  ``units`` must match its devices, as vtlgen's 10.8 does.
- **Slow step.** The first amplifier (two-stage, 2 to 7 MHz) left the replica's gain 3 to 6 %
  off 40 ns after the step and 10 % off at 80 ns. An open-loop run with vtl held showed only a
  0.5 % dip in the first 40 ns, so the loop made the error. The amplifier took its bias straight
  from vbp, and the common-mode step at d1 and d2 drove vtl 35 to 65 mV the wrong way. The
  amplifier's bias now comes through a 0.3 us low-pass, the tails and the output pair carry one
  unit each with a cascoded output, and the Miller capacitor is smaller. The loop reaches 4 to
  16 MHz and 43 to 48 dB, and the error at 40 ns is 0.02 to 0.16 %.
- **Bias settling in the step bench (open).** vbp settles with a time constant of about 60 ns in
  the bench, one 2 um diode against about 160 header units, and every rail and test current
  follows it, so the replica's gain drifts to 0.3 to 0.7 % at 80 ns. With a diode and current 16
  times larger, vbp and the rails step at once and the error at 40 ns grows to 1.3 %, because the
  replica's rail and the test levels then move faster than the loop. A fix needs vtlgen's own
  rail to settle as fast as the loop, which a 50 pF ``rail`` does not allow.
- **Mismatch (open).** The replica is one unit a side, and gm_pos's own stage gain is a ratio of
  small devices (2.4 and 2 units of 5.9 um x 0.3 um PMOS), so each gm_pos and the replica carry
  independent gain errors of a few %, which one VTL cannot trim. Tails of 128 um x 2 um and input
  devices of 128 um x 1 um moved the replica's sigma only from 6.8 to 5.6 %. A larger replica and
  larger first-stage and load devices are needed, against the DR-24 budget of 0.5 % a cell.
