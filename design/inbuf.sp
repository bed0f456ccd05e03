* inbuf: AC-coupled input stage, unity-gain inverter into a diode load
.subckt inbuf in out vbp vcm vdd vss

* INPUT COUPLING
* 2 pF with 50 kohm puts the corner near 1.6 MHz, far below 0.15 GHz.
XCc in g cap_cmim w=36u l=36u
XRb g vcm vss rppd w=0.5u l=96u b=0
Cw_g g vss 5f

* RAIL
Xrail vbp h vdd vss rail units=24

* GAIN STAGE
* 3 mS keeps the output node fast against the first cell's high-pass load.
Xgm g out h vss gm_neg k=12
Xld out out h vss gm_neg k=12
Cw_out out vss 10f
.ends inbuf
