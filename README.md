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
switched-capacitor resistor swaps its plates. The calibration runs in 33.8 cycles. The replica's
switches on P and N close only in phi2 of the settle cycle and the comparator fires after the
steering has opened, so the search lands at its balance with the pins driven from the logic's
bridges alone or through kit buffers, and the command benches calibrate the whole core from a
settled reset. ap4 is drawn (`layout/ap4.py`,
doc/ap4_layout.rst), clean in DRC and matched in LVS, and every bench simulates its extraction.

The filter now reaches its pole set at typ. The unit's PMOS is 0.13 um long, which halves its
input capacitance, the cells are fitted together as a chain from measured unit data with the drawn
ap4's extracted wiring counted (`synth/size_cells.py`, doc/cell_study.rst), inbuf's coupled node
is biased through rhigh so that it sits at vcm, and the replica carries a complement that keeps
its rail still over the chop. The calibration now holds the replica within 2 % of its target
at every corner. At that code the group-delay swing misses 2.0 ns at the slow corners (1.94 and
1.88 ns), because the cells' nodes are mostly device capacitance while the target follows the
MIM. Linearity, ripple away from typ and fast_cold, and the envelope delay still miss; every row
that misses is listed, with its figure, in `signoff/pending`.

## Results

All figures are from the schematic with ap4's extraction (ap4 drawn and extracted, every other
block with estimated wire loads). Rows marked "this tree" are from signoff runs of the benches
on the tree that moved the calibration to the whole core and added the replica's reset gate; the
others are from the whole `signoff run signoff/ensdelayslope.toml` of the clean-clone CI
run on commit d9df06d (`doc/bench_times.rst`), before those changes.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typ: delay rise, 0.15 to 0.6 GHz bursts | at least 1.7 ns | 1.82 ns at typ | top, whole circuit, SAR acting, code 31, this tree |
| function | at least 1.7 ns | 2.54 and 2.91 ns at fast_cold and fast_hot; 1.29 and 1.33 ns at slow_cold and slow_hot (missed) | top at the five corners, this tree |
| cal_cycles: reset release to CAL_DONE | at most 40 | 33.76 cycles at every corner | top, this tree |
| power: all supplies, calibrated | at most 12 mW | 4.48 mW at typ | top, this tree |
| gd_linearity | at most 80 ps | 160 ps at typ, 107 to 166 ps (missed) | filt, this tree |
| gd_linearity_mc | at most 80 ps | 87 to 337 ps (missed) | filt, 10 samples, this tree |
| gd_swing | at least 2.0 ns | 2.47 ns at typ, 3.19 and 3.21 ns at fast_cold and fast_hot; 1.94 and 1.88 ns at slow_cold and slow_hot (missed) | filt, this tree |
| gd_swing_after_reset (own row) | at least 2.0 ns | as gd_swing | filt, this tree |
| gd_swing_mc | at least 2.0 ns | 2.17 to 3.18 ns | filt, 10 samples, this tree |
| mag_ripple | at most 3 dB | 2.79 dB at typ, 1.47 dB at fast_cold; 4.14 to 6.65 dB elsewhere (missed) | filt, this tree |
| mag_ripple_mc | at most 3 dB | 1.14 to 5.81 dB, 5 of 10 over (missed) | filt, 10 samples, this tree |
| cal_accuracy: replica Gm/C against target | at most 4 % | +0.99 % at typ, -1.92 to +1.15 % at the five corners | cal, this tree |
| cal_accuracy_mc | at most 4 % | -3.66 to +4.64 %, 1 of 20 over (missed) | cal, 20 samples, this tree |
| cmp_offset: sigma of 30 samples | at most 2 mV | 1.13 mV | cmp |
| envelope_delay | at most 150 ps | 551 ps at typ, 260 to 900 ps (missed) | env, this tree |
| stability: output 100 to 150 ns after a step | at most 1 % | 0.58 % at typ, worst 0.77 % at fast_cold | stab, this tree |
| startup: reference 1 us after the ramp | at most 2 % | 0.040 % worst (slow_hot) | start |
| vref_stability: phase margin | at least 60 deg | 65.2 deg worst (fast_cold) | vref |
| vtl_loop_pm (own row) | at least 60 deg | 85.0 deg worst (slow_cold) | vtl_loop, this tree |
| idac_loop_pm (own row) | at least 60 deg | 68.8 deg worst (slow_hot) | idac_loop |
| allpass4: ap4_f0 | within 3 % | -8.2 to -22.2 % (missed) | ap4_ac, ap4 extracted, `signoff run signoff/allpass4.toml` |

ap4 is clean in DRC and matched in LVS (`signoff/allpass4.toml`), 23979 um2. The crossing runs
in doc/crossings.rst were made before the unit and the cells changed. The model, the logic's bench and reset test, the stock flow and the
model and logic faults are not built yet (`signoff/pending`).

## Use

    make test        # the measurement, pole-set, d_cosim and layout tests (builds .venv first)
    make typ         # the whole circuit at typ: supply ramp, reset, calibration by the SAR, bursts
    make signoff     # the whole sign-off

`make sim BENCH=filt CORNER=typ` runs one bench at one corner, `make cells` fits each cell's f0
and Q in place, and `make stepcheck` runs env and top with the time step halved. `make layout`
draws ap4 into build/gds/ (the benches simulate its extraction, so the sign-off targets build it
first), and `make crossings` runs each block's shortest bench once at the crossed corners, outside
CI, and rewrites the tables of doc/crossings.rst. The reset that a calibration needs, and when
to calibrate again, are given in doc/datasheet.rst.

## Sign-off

The project needs `signoff`, the group's sign-off command, on the PATH, with ngspice 45 (with
XSPICE and the Icarus d_cosim bridge), Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`.
Its configurations are `signoff/ensdelayslope.toml`, which includes the locked limits, and
`signoff/allpass4.toml`, which judges the drawn ap4 alone (DRC, LVS, extraction and one row). Only a last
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
| layout/ | the klayout.db script that draws ap4, the script of its picture, and the list of cuts not landed on both metals |
| crossings/ | the configuration of the crossed corners and the script of doc/crossings.rst's tables |
| doc/ | design review table, design notes, block bench records, layout note, datasheet and bench times |
