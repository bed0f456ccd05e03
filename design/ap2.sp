* ap2: second-order all-pass cell, f0 0.555 GHz, Q 1.39 (synth/cells.csv)
.subckt ap2 in out vbp vtl vdd vss

* RAIL
Xrail vbp h vdd vss rail units=80.5

* INPUT HIGH-PASS
* C_hp = C/2. X's diode sets the corner at G_B/C, counting Gm1's gate load at X.
XChp in x cap_cmim w=12.84u l=12.84u
Xgx x x h vss gm_neg k=1.57
Cw_x x vss 7f

* RESONATOR
* C = 0.5 pF at A and B, less the device capacitance counted at each node.
Xgm1 x a h vss gm_neg k=6.51
XCa a vss cap_cmim w=13.002u l=13.002u
Xgqa a a h vss gm_neg k=1.798
Xgm2 a b h vtl vss gm_pos k=6.11
XCb b vss cap_cmim w=18.092u l=18.092u
Xgqb b b h vss gm_neg k=2.22
Xgm3 b a h vss gm_neg k=6.1
Cw_a a vss 11f
Cw_b b vss 9f

* OUTPUT SUM
* out = -(in + 2a) into a diode that makes up the output conductance G_L.
Xgl0 in out h vss gm_neg k=6
Xgl1 a out h vss gm_neg k=12
Xgld out out h vss gm_neg k=5.2
Cw_out out vss 11f
.ends ap2
