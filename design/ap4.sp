* ap4: second-order all-pass cell, f0 0.752 GHz, Q 2.20 (synth/cells.csv)
.subckt ap4 in out vbp vtl vdd vss

* RAIL
Xrail vbp h vdd vss rail units=98.72

* INPUT HIGH-PASS
* C_hp = C/2. X's diode sets the corner at G_B/C, counting Gm1's gate load at X.
XChp in x cap_cmim w=12.84u l=12.84u
Xgx x x h vss gm_neg k=1.3

* RESONATOR
* C = 0.5 pF at A and B, less the device capacitance counted at each node.
Xgm1 x a h vss gm_neg k=5.38
XCa a vss cap_cmim w=12.510u l=12.510u
Xgqa a a h vss gm_neg k=2.538
Xgm2 a b h vtl vss gm_pos k=8.72
XCb b vss cap_cmim w=19.489u l=19.489u
Xgqb b b h vss gm_neg k=1.79
Xgm3 b a h vss gm_neg k=8.7

* OUTPUT SUM
* out = -(in + 2a) into a diode that makes up the output conductance G_L.
Xgl0 in out h vss gm_neg k=6
Xgl1 a out h vss gm_neg k=12
Xgld out out h vss gm_neg k=5.2
.ends ap4
