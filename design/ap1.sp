* ap1: second-order all-pass cell, f0 0.393 GHz, Q 0.83 (synth/cells.csv)
.subckt ap1 in out vbp vtl vdd vss

* RAIL
Xrail vbp h vdd vss rail units=64.08

* INPUT HIGH-PASS
* C_hp also loads the cell before, so synth/size_cells.py sizes it with the whole chain.
XChp in x cap_cmim w=17.842u l=17.842u
Xgx x x h vss gm_neg k=2.159
Cw_x x vss 7f

* RESONATOR
* The units' own capacitance is most of A and B, so the MIM sits near its 50 fF floor.
Xgm1 x a h vss gm_neg k=16.91
XCa a vss cap_cmim w=5.707u l=5.707u
Xgqa a a h vss gm_neg k=0.08
Xgm2 a b h vtl vss gm_pos k=0.6614
XCb b vss cap_cmim w=5.750u l=5.750u
Xgqb b b h vss gm_neg k=0.2674
Xgm3 b a h vss gm_neg k=3.249
Cw_a a vss 11f
Cw_b b vss 9f

* OUTPUT SUM
* out = -(in + 2a) into a diode. Gm1 gives A more gain than the section needs, so the A leg
* is smaller than twice the input leg.
Xgl0 in out h vss gm_neg k=14.91
Xgl1 a out h vss gm_neg k=6.306
Xgld out out h vss gm_neg k=15.96
Cw_out out vss 11f
.ends ap1
