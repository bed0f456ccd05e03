* ap3: second-order all-pass cell, f0 0.725 GHz, Q 2.08 (synth/cells.csv)
.subckt ap3 in out vbp vtl vdd vss

* RAIL
Xrail vbp h vdd vss rail units=97.4

* INPUT HIGH-PASS
* C_hp also loads the cell before, so synth/size_cells.py sizes it with the whole chain.
XChp in x cap_cmim w=15.041u l=15.041u
Xgx x x h vss gm_neg k=6.155
Cw_x x vss 7f

* RESONATOR
* The units' own capacitance is most of A and B, so the MIM sits near its 50 fF floor.
Xgm1 x a h vss gm_neg k=10.28
XCa a vss cap_cmim w=5.708u l=5.708u
Xgqa a a h vss gm_neg k=0.08159
Xgm2 a b h vtl vss gm_pos k=5.506
XCb b vss cap_cmim w=6.679u l=6.679u
Xgqb b b h vss gm_neg k=0.0817
Xgm3 b a h vss gm_neg k=12.11
Cw_a a vss 11f
Cw_b b vss 9f

* OUTPUT SUM
* out = -(in + 2a) into a diode. Gm1 gives A more gain than the section needs, so the A leg
* is smaller than twice the input leg.
Xgl0 in out h vss gm_neg k=9.219
Xgl1 a out h vss gm_neg k=8.854
Xgld out out h vss gm_neg k=15.38
Cw_out out vss 11f
.ends ap3
