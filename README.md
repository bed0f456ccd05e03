# ensdelayslope

ensdelayslope is a self-calibrating Gm-C group-delay equalizer for the receive front end of a
1 Gb/s-class optical link on IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim, 1.2 V). Four second-order
all-pass cells give a group delay that rises linearly from 0.15 to 0.6 GHz, which undoes fibre
dispersion before the slicer. After reset a SAR sets a 6-bit current DAC from a chopped replica
transconductor loaded by a switched-capacitor resistor, so Gm/C follows a capacitor ratio and the
clock instead of the process. Two static pins select the slope.

```
           +--------+  +-----+  +-----+  +-----+  +-----+  +--------+
   IN ---->| inbuf  |->| ap1 |->| ap2 |->| ap3 |->| ap4 |->| outbuf |----> OUT (150 fF)
  (100 R)  | AC cpl |  +-----+  +-----+  +-----+  +-----+  +--------+
           +--------+   each block: its own PMOS header (gate VBP) into its own rail,
                        gm_pos trimmed by VTL; VBP and VTL through biaslp
  bias (constant gm) --> idac (6 b) --> VBP, VCM; vtlgen (gain loop) --> VTL
                           ^ D[5:0]
                           |    CLK --> clkgen (phi1, phi2) --> replica (chopped gm_pos, SC resistor)
                           |                                           | P, N
                        cal_sar <-- CMP_OUT <-- strongarm + latch <----+
               RST_N -->  (SV)  --> CAL_EN, CAL_DONE, trial sequence      vref (vtp, vtn) -^
```

## State of the design

The blocks of the revised architecture are built and run together: a unit inverter with no header
of its own, one current-source header and rail per cell, a segmented DAC that holds its master at
the headers' drain voltage, a positive transconductor loaded by an inverter of its own kind with a
gain-trim loop, the trial sequence in the logic, a two-phase clock generator and a replica whose
switched-capacitor resistor swaps its plates. The calibration runs in 33.8 cycles. The filter
itself does not yet reach its pole set: gm_pos carries about five times the input capacitance of
gm_neg for the same gm, so the cells' nodes cannot reach 0.72 to 0.75 GHz (doc/design_notes.rst).
Every row that misses is listed, with its figure, in `signoff/pending`.

## Results

All figures are from the schematic (transistors with estimated wire loads, no layout yet), from
the whole `signoff run signoff/ensdelayslope.toml` recorded in `doc/bench_times.rst`, unless the
run column says otherwise.

RESULTS_TABLE

## Use

    make test        # the measurement, pole-set and d_cosim tests (builds .venv first)
    make typ         # the whole circuit at typ: supply ramp, reset, calibration by the SAR, bursts
    make signoff     # the whole sign-off

`make sim BENCH=filt CORNER=typ` runs one bench at one corner, `make cells` fits each cell's f0
and Q in place, and `make stepcheck` runs env and top with the time step halved. RST_N must stay
low for at least 2 us after the supply is valid, so that the bias, the DAC and the references have
settled before the first trial (doc/datasheet.rst).

## Sign-off

The project needs `signoff`, the group's sign-off command, on the PATH, with ngspice 45 (with
XSPICE and the Icarus d_cosim bridge), Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`.
Its configuration is `signoff/ensdelayslope.toml`, which includes the locked limits. Only a last
line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list. `.ci/run` installs Icarus and the Python packages into `.venv`, checks ngspice's
version and its d_cosim bridge, builds the logic, runs the tests and runs `signoff run` on every
configuration in `signoff/`.

## Layout of the repository

| folder | contents |
|---|---|
| design/ | one SPICE subcircuit a block, and the levels filter, cal_loop and ensdelayslope_core |
| rtl/ | cal_sar.sv and the vector wrapper that ngspice's d_cosim loads |
| benches/ | ngspice decks and command benches (Python) that print the signed figures, and block benches |
| analysis/ | group delay from AC, and the envelope-peak delay of a burst |
| synth/ | pole-set optimiser (poles.py) and the nodal sizing of the cells (size_cells.py) |
| tests/ | pytest tests, with typed-in figures in tests/fixtures/ and own cases in tests/cases/ |
| doc/ | design review table, design notes, block bench records, datasheet and bench times |
