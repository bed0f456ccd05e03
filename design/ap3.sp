* ap3: second-order all-pass cell, f0 0.725 GHz, Q 2.08 (synth/cells.csv)
.subckt ap3 in out vbp vtl vdd vss

* RAIL
Xrail vbp h vdd vss rail units=107.4

* INPUT HIGH-PASS
* C_hp also loads the cell before, so synth/size_cells.py sizes it with the whole chain.
XChp in x cap_cmim w=15.296u l=15.296u
Xgx x x h vss gm_neg k=4.769
Cw_x x vss 7f

* RESONATOR
* The units' own capacitance is most of A and B, so the MIM sits near its 50 fF floor.
Xgm1 x a h vss gm_neg k=11.38
XCa a vss cap_cmim w=5.722u l=5.722u
Xgqa a a h vss gm_neg k=0.08012
Xgm2 a b h vtl vss gm_pos k=7.043
XCb b vss cap_cmim w=7.658u l=7.658u
Xgqb b b h vss gm_neg k=0.08547
Xgm3 b a h vss gm_neg k=14.86
Cw_a a vss 11f
Cw_b b vss 9f

* OUTPUT SUM
* out = -(in + 2a) into a diode. Gm1 gives A more gain than the section needs, so the A leg
* is smaller than twice the input leg.
Xgl0 in out h vss gm_neg k=9.316
Xgl1 a out h vss gm_neg k=8.483
Xgld out out h vss gm_neg k=13.36
Cw_out out vss 11f
.ends ap3
