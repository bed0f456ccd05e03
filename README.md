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
switched-capacitor resistor swaps its plates. The calibration runs in 33.8 cycles, and the loop
deck and the whole circuit find the same code at four of the five corners (slow_cold: 55 against 47). ap4 is drawn (`layout/ap4.py`, doc/ap4_layout.rst),
clean in DRC and matched in LVS, and every bench simulates its extraction.

The filter now reaches its pole set at typ. The unit's PMOS is 0.13 um long, which halves its
input capacitance, the cells are fitted together as a chain from measured unit data with the drawn
ap4's extracted wiring counted (`synth/size_cells.py`, doc/cell_study.rst), inbuf's coupled node
is biased through rhigh so that it sits at vcm, and the replica carries a complement that keeps
its rail still over the chop. The whole circuit meets its function row at typ and the fast
corners, the step response settles at every corner, and the group-delay swing holds at every
corner and sample. Linearity, ripple away from typ, the envelope delay, and calibration at the
slow corners and under mismatch still miss; every row that misses is listed, with its figure, in
`signoff/pending`.

## Results

All figures are from the schematic with ap4's extraction (ap4 drawn and extracted, every other
block with estimated wire loads), from the whole `signoff run signoff/ensdelayslope.toml` of the
clean-clone CI run recorded in `doc/bench_times.rst`, unless the run column says otherwise.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typ: delay rise, 0.15 to 0.6 GHz bursts | at least 1.7 ns | 1.87 ns at typ | top, whole circuit, SAR acting, code 29 |
| function | at least 1.7 ns | 2.70 and 2.91 ns at fast_cold and fast_hot; 0.85 and 1.56 ns at slow_cold and slow_hot (missed) | top at the five corners |
| cal_cycles: reset release to CAL_DONE | at most 40 | 33.76 cycles at every corner | top |
| power: all supplies, calibrated | at most 12 mW | 4.39 mW at typ | top |
| gd_linearity | at most 80 ps | 182 ps at typ, 112 to 182 ps (missed) | filt |
| gd_linearity_mc | at most 80 ps | 57 to 270 ps (missed) | filt, 10 samples |
| gd_swing | at least 2.0 ns | 2.68 ns at typ, 2.09 to 3.21 ns | filt |
| gd_swing_mc | at least 2.0 ns | 2.02 to 2.88 ns | filt, 10 samples |
| mag_ripple | at most 3 dB | 2.74 dB at typ, 1.94 dB at fast_cold; 4.10 to 6.76 dB elsewhere (missed) | filt |
| mag_ripple_mc | at most 3 dB | 1.53 to 4.15 dB, 5 of 10 over (missed) | filt, 10 samples |
| cal_accuracy: replica Gm/C against target | at most 4 % | 2.65 % at typ, 3.02 and 0.34 % at fast_cold and fast_hot; 5.59 and 4.89 % at slow_cold and slow_hot (missed) | cal |
| cal_accuracy_mc | at most 4 % | 0.18 to 6.48 %, 3 of 20 over (missed) | cal, 20 samples |
| cmp_offset: sigma of 30 samples | at most 2 mV | 1.13 mV | cmp |
| envelope_delay | at most 150 ps | 659 ps at typ, 316 to 971 ps (missed) | env |
| stability: output 100 to 150 ns after a step | at most 1 % | 0.62 % at typ, worst 0.79 % at fast_cold | stab |
| startup: reference 1 us after the ramp | at most 2 % | 0.040 % worst (slow_hot) | start |
| vref_stability: phase margin | at least 60 deg | 65.2 deg worst (fast_cold) | vref |
| vtl_loop_pm (own row) | at least 60 deg | 85.0 deg worst (slow_cold) | vtl_loop |
| idac_loop_pm (own row) | at least 60 deg | 68.8 deg worst (slow_hot) | idac_loop |
| allpass4: ap4_f0 | within 3 % | -8.2 to -22.2 % (missed) | ap4_ac, ap4 extracted, `signoff run signoff/allpass4.toml` |

ap4 is clean in DRC and matched in LVS (`signoff/allpass4.toml`), 23979 um2. The crossing runs
in doc/crossings.rst were made before the unit and the cells changed. The model, the logic's bench and reset test, the stock flow and the
model and logic faults are not built yet (`signoff/pending`).

## Use

    make test        # the measurement, pole-set and d_cosim tests (builds .venv first)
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
| layout/ | the klayout.db script that draws ap4, and the script of its picture |
| crossings/ | the configuration of the crossed corners and the script of doc/crossings.rst's tables |
| doc/ | design review table, design notes, block bench records, layout note, datasheet and bench times |
