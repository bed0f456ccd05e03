* ap4: second-order all-pass cell, f0 0.752 GHz, Q 2.20 (synth/cells.csv)
.subckt ap4 in out vbp vtl vdd vss

* RAIL
Xrail vbp h vdd vss rail units=115.9

* INPUT HIGH-PASS
* C_hp also loads the cell before, so synth/size_cells.py sizes it with the whole chain.
XChp in x cap_cmim w=14.264u l=14.264u
Xgx x x h vss gm_neg k=5.438

* RESONATOR
* The units' own capacitance is most of A and B, so the MIM sits near its 50 fF floor.
Xgm1 x a h vss gm_neg k=25.73
XCa a vss cap_cmim w=5.903u l=5.903u
Xgqa a a h vss gm_neg k=0.08068
Xgm2 a b h vtl vss gm_pos k=6.323
XCb b vss cap_cmim w=5.909u l=5.909u
Xgqb b b h vss gm_neg k=0.3059
Xgm3 b a h vss gm_neg k=13.2

* OUTPUT SUM
* out = -(in + 2a) into a diode. Gm1 gives A more gain than the section needs, so the A leg
* is smaller than twice the input leg.
Xgl0 in out h vss gm_neg k=11.26
Xgl1 a out h vss gm_neg k=10.77
Xgld out out h vss gm_neg k=8.612
.ends ap4
