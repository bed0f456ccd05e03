* inbuf: AC-coupled input stage, unity-gain inverter into a diode load
.subckt inbuf in out vbp vcm hold vdd vss

* RAIL
Xrail vbp h vdd vss rail units=24

* INPUT COUPLING
* The coupled node g is biased by a pair of back-to-back PMOS pseudo-resistors
* of tens of gigaohms or more (22 Gohm at ff, 85 C), so the coupling time constant is
* far over 15 us and the step response shows only the cells' own settling.
* Because such a bias settles slowly, g is held at vcm by a transmission gate
* while hold (CAL_EN) is high, so it starts from the calibrated trip point.
XCc in g cap_cmim w=36u l=36u  ; 2 pF, 20 times the gain stage's input capacitance
XRp1 g g r1 vdd sg13_lv_pmos w=0.3u l=2u ng=1  ; pseudo-resistor, off for either sign of swing
XRp2 vcm r1 r1 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XHn g hold vcm vss sg13_lv_nmos w=1u l=0.13u ng=1  ; hold switch, about 2 kohm with its pair
XHp g holdb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIp holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIn holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_g g vss 5f
Cw_r1 r1 vss 1f

* GAIN STAGE
* 3 mS keeps the output node fast against the first cell's high-pass load.
Xgm g out h vss gm_neg k=12
Xld out out h vss gm_neg k=12
Cw_out out vss 14f
.ends inbuf
