* outbuf: unity-gain inverter driving the slicer and its wiring (150 fF)
.subckt outbuf in out vbp vcm vdd vss

* RAIL
Xrail vbp h vdd vss rail units=24

* DRIVER
* 3 mS into 150 fF puts the output pole near 2.5 GHz.
Xgm in out h vss gm_neg k=12
Xld out out h vss gm_neg k=12

* vcm is not used by this stage. It stays a port so both buffers share one
* symbol, and the output rests at the diode's trip point.
Cw_out out vss 14f
.ends outbuf
