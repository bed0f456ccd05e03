ensdelayslope datasheet
=======================

ensdelayslope is a Gm-C group-delay equalizer on IHP SG13G2 whose group delay rises linearly from
0.15 to 0.6 GHz. It sets its own transconductance after every reset. The figures here are
schematic figures at the typical corner, each with the run that made it. The README's results
table gives the rest, and ``signoff/pending`` lists every row not met yet. The filter of this
revision does not reach its pole set yet (``doc/design_notes.rst``).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - analog supply, 1.14 to 1.32 V
   * - VDDD
     - supply
     - supply of the calibration logic and its buffers, equal to VDD
   * - VSS
     - supply
     - ground
   * - IN
     - input
     - signal, AC coupled, 100 mVpp from 100 ohm
   * - OUT
     - output
     - equalized signal at the common-mode level, 150 fF load
   * - CLK
     - input
     - 25 MHz calibration clock
   * - RST_N
     - input
     - active-low reset; calibration starts on its release
   * - SLOPE1, SLOPE0
     - input
     - static slope select (00 and 11 nominal, 01 raises the slope, 10 lowers it)
   * - CAL_DONE
     - output
     - high once the DAC code is set

Reset and calibration
---------------------

RST_N must stay low for at least 2 us after VDD has reached its final value. At slow_cold that
is not enough: vtl is still settling then, and a calibration released at 2 us ends on a lower
code than one after a longer reset. The constant-gm reference settles to 0.1 % well within the
minimum (``start`` bench: 0.005 % error 1 us after a 100 ns ramp at typ). A release before the
references have settled lets the first decisions of the search use an unsettled bias, which no
later decision can undo.

After the release the logic synchronises the reset (two cycles), asserts CAL_EN and tests the six
code bits from the MSB. Each bit takes five cycles: one settle cycle, in which the hold capacitors
are reset while the new code is applied, and four of integration in the order P N N P. The
comparator decides in the settle cycle of the next bit. CAL_DONE rises 33.8 cycles after the
release (``top`` at typ, 33.763 cycles in the clean-clone CI run on f10df72), within the 40 that the specification allows. A change of
SLOPE1:0 takes effect at the next reset. The figures hold at the supply and temperature at which
the calibration ran. After a change of either, RST_N must be pulsed to calibrate again.
