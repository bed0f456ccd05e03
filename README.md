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
deck and the whole circuit find the same code. ap4 is drawn (`layout/ap4.py`, doc/ap4_layout.rst),
clean in DRC and matched in LVS, and every bench simulates its extraction.

The filter itself does not yet reach its pole set. The nodal fit of the cells from measured unit
data stays 15 to 30 % off each section even with an ideal gm_pos, because the units' own
capacitance and output conductance at A, B and the output sum exceed what the sections allow
(doc/gm_pos_bench.rst, doc/design_notes.rst). Every row that misses is listed, with its figure,
in `signoff/pending`.

## Results

All figures are from the schematic with ap4's extraction (ap4 drawn and extracted, every other
block with estimated wire loads), from the whole `signoff run signoff/ensdelayslope.toml` of the
clean-clone CI run recorded in `doc/bench_times.rst`, unless the run column says otherwise.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typ: delay rise, 0.15 to 0.6 GHz bursts | at least 1.7 ns | -6.14 ns at typ (missed) | top, whole circuit, SAR acting, code 22 |
| function | at least 1.7 ns | -5.14 to -6.14 ns (missed) | top at the five corners |
| cal_cycles: reset release to CAL_DONE | at most 40 | 33.76 cycles at every corner | top |
| power: all supplies, calibrated | at most 12 mW | 4.26 mW at typ | top |
| gd_linearity | at most 80 ps | 7784 ps at typ, worst 11877 ps at slow_cold (missed) | filt |
| gd_swing | at least 2.0 ns | -8.46 ns at typ, -6.00 to -11.02 ns (missed) | filt |
| mag_ripple | at most 3 dB | 22.7 dB at typ, worst 29.6 dB at slow_cold (missed) | filt |
| cal_accuracy: replica Gm/C against target | at most 4 % | 1.22 % at typ, 2.00 % at slow_cold, 0.64 % at slow_hot; 6.10 and 9.36 % at fast_cold and fast_hot, at code 0 (missed) | cal |
| cal_accuracy_mc | at most 4 % | 0.20 to 6.05 %, 5 of 20 samples over (missed) | cal, 20 samples |
| cmp_offset: sigma of 30 samples | at most 2 mV | 1.13 mV | cmp |
| envelope_delay | at most 150 ps | 124.7 ps at typ, worst 393.0 ps at slow_cold (missed) | env |
| stability: output 100 to 150 ns after a step | at most 1 % | 5.35 % at typ, worst 5.89 % at slow_cold (missed) | stab |
| startup: reference 1 us after the ramp | at most 2 % | 0.040 % worst (slow_hot) | start |
| vref_stability: phase margin | at least 60 deg | 65.1 deg worst (fast_cold) | vref |
| vtl_loop_pm (own row) | at least 60 deg | 77.8 deg worst (slow_cold) | vtl_loop |
| idac_loop_pm (own row) | at least 60 deg | 66.0 deg worst (slow_hot) | idac_loop |
| allpass4: ap4_f0 | within 3 % | -61.8 to -66.3 % (missed) | ap4_ac, ap4 extracted, `signoff run signoff/allpass4.toml` |

ap4 is clean in DRC and matched in LVS (`signoff/allpass4.toml`), 25887 um2. The crossing runs
are in doc/crossings.rst. The model, the logic's bench and reset test, the stock flow and the
model and logic faults are not built yet (`signoff/pending`).

## Use

    make test        # the measurement, pole-set and d_cosim tests (builds .venv first)
    make typ         # the whole circuit at typ: supply ramp, reset, calibration by the SAR, bursts
    make signoff     # the whole sign-off

`make sim BENCH=filt CORNER=typ` runs one bench at one corner, `make cells` fits each cell's f0
and Q in place, and `make stepcheck` runs env and top with the time step halved. `make layout`
draws ap4 into build/gds/ (the benches simulate its extraction, so the sign-off targets build it
first), and `make crossings` runs each block's shortest bench once at the crossed corners, outside
CI, and rewrites the tables of doc/crossings.rst. RST_N must stay
low for at least 2 us after the supply is valid, so that the bias, the DAC and the references have
settled before the first trial (doc/datasheet.rst).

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
