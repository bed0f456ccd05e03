* ap2: second-order all-pass cell, f0 0.555 GHz, Q 1.39 (synth/cells.csv)
.subckt ap2 in out vbp vtl vdd vss

* RAIL
Xrail vbp h vdd vss rail units=67.39

* INPUT HIGH-PASS
* C_hp also loads the cell before, so synth/size_cells.py sizes it with the whole chain.
XChp in x cap_cmim w=16.032u l=16.032u
Xgx x x h vss gm_neg k=2.757
Cw_x x vss 7f

* RESONATOR
* The units' own capacitance is most of A and B, so the MIM sits near its 50 fF floor.
Xgm1 x a h vss gm_neg k=14.42
XCa a vss cap_cmim w=5.754u l=5.754u
Xgqa a a h vss gm_neg k=0.08
Xgm2 a b h vtl vss gm_pos k=1.506
XCb b vss cap_cmim w=5.774u l=5.774u
Xgqb b b h vss gm_neg k=0.159
Xgm3 b a h vss gm_neg k=4.785
Cw_a a vss 11f
Cw_b b vss 9f

* OUTPUT SUM
* out = -(in + 2a) into a diode. Gm1 gives A more gain than the section needs, so the A leg
* is smaller than twice the input leg.
Xgl0 in out h vss gm_neg k=14.12
Xgl1 a out h vss gm_neg k=6.592
Xgld out out h vss gm_neg k=14.85
Cw_out out vss 11f
.ends ap2
