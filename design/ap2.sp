* ap2: second-order all-pass cell, f0 0.555 GHz, Q 1.39 (synth/cells.csv)
.subckt ap2 in out vbp vtl vdd vss

* RAIL
Xrail vbp h vdd vss rail units=65.73

* INPUT HIGH-PASS
* C_hp also loads the cell before, so synth/size_cells.py sizes it with the whole chain.
XChp in x cap_cmim w=17.877u l=17.877u
Xgx x x h vss gm_neg k=2.98
Cw_x x vss 7f

* RESONATOR
* The units' own capacitance is most of A and B, so the MIM sits near its 50 fF floor.
Xgm1 x a h vss gm_neg k=15.73
XCa a vss cap_cmim w=6.116u l=6.116u
Xgqa a a h vss gm_neg k=0.08025
Xgm2 a b h vtl vss gm_pos k=1.445
XCb b vss cap_cmim w=5.836u l=5.836u
Xgqb b b h vss gm_neg k=0.1432
Xgm3 b a h vss gm_neg k=4.975
Cw_a a vss 11f
Cw_b b vss 9f

* OUTPUT SUM
* out = -(in + 2a) into a diode. Gm1 gives A more gain than the section needs, so the A leg
* is smaller than twice the input leg.
Xgl0 in out h vss gm_neg k=14.43
Xgl1 a out h vss gm_neg k=6.132
Xgld out out h vss gm_neg k=12.01
Cw_out out vss 11f
.ends ap2
