* inbuf: AC-coupled input stage, unity-gain inverter into a diode load
.subckt inbuf in out vbp vcm hold vdd vss

* RAIL
Xrail vbp h vdd vss rail units=24

* INPUT COUPLING
* The coupled node g is biased from vcm through a long rhigh resistor, so the coupling time
* constant is 28 us at typ and 16 us with the resistor and MIM at their low corners and 85 C
* (from the kit's sheet resistance, temperature coefficient and MIM corner, not simulated).
* Back-to-back PMOS pseudo-resistors of tens of gigaohms left g about 50 mV above vcm in the
* operating point, from the leakage at g, and that offset ran down the DC-coupled cells. Because
* the bias is slow, g is held at vcm by a transmission gate while hold (CAL_EN) is high, so it
* starts from the calibrated trip point.
XCc in g cap_cmim w=51.57u l=51.57u  ; 4 pF, so the resistor's own capacitance stays a small load on g
XRb g vcm vss rhigh w=0.5u l=2368u b=0  ; 7 Mohm at typ
XHn g hold vcm vss sg13_lv_nmos w=1u l=0.13u ng=1  ; hold switch, about 2 kohm with its pair
XHp g holdb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIp holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIn holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_g g vss 5f

* GAIN STAGE
* 3 mS keeps the output node fast against the first cell's high-pass load.
Xgm g out h vss gm_neg k=12
Xld out out h vss gm_neg k=12
Cw_out out vss 14f
.ends inbuf
