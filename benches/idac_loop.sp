idac vbp loop gain with the replica-side headers and the filter low-pass on vbp
.options method=gear reltol=1e-4

* The loop is broken at the gate of the right-hand pair device. A current across the 2 kohm
* gate resistor is a series voltage injection, because the gate draws only its capacitance
* current (its RC corner lies near 1 GHz, far above the crossover).

* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VRP vrp 0 {vdd}

* BIAS AND DAC
xbias iref vdd 0 bias
VA5 a5 0 dc 0
VA4 a4 0 dc 0
VA3 a3 0 dc 0
VA2 a2 0 dc 0
VA1 a1 0 dc 0
VA0 a0 0 dc 0
XB5 d5 a5 vddd 0 sg13g2_buf_1
XB4 d4 a4 vddd 0 sg13g2_buf_1
XB3 d3 a3 vddd 0 sg13g2_buf_1
XB2 d2 a2 vddd 0 sg13g2_buf_1
XB1 d1 a1 vddd 0 sg13g2_buf_1
XB0 d0 a0 vddd 0 sg13g2_buf_1
XI iref d5 d4 d3 d2 d1 d0 vbp vtl vcm vdd 0 idac

* REPLICA SIDE HEADERS AND FILTER LOW-PASS
XHR hr vbp vrp vrp sg13_lv_pmos w=240u l=0.5u ng=48
VHR hr 0 {vdd-0.25}
XRF vbp vbpf 0 rppd w=0.5u l=40u b=0
XCF vbpf 0 cap_cmim w=50u l=50u

* INJECTION
IA xi.tx xi.g2 dc 0 ac 1

.save v(xi.tx) v(xi.g2) v(vddd)

.control
let vhi = 0
op
let vhi = v(vddd)
destroy all
let pm = vector(3)
let ugf = vector(3)
let gdc = vector(3)
let codes = vector(3)
let codes[0] = 0
let codes[1] = 32
let codes[2] = 63
let k = 0
while k < 3
  let code = codes[k]
  let b5 = vhi*(floor(code/32) - 2*floor(code/64))
  let b4 = vhi*(floor(code/16) - 2*floor(code/32))
  let b3 = vhi*(floor(code/8) - 2*floor(code/16))
  let b2 = vhi*(floor(code/4) - 2*floor(code/8))
  let b1 = vhi*(floor(code/2) - 2*floor(code/4))
  let b0 = vhi*(floor(code) - 2*floor(code/2))
  alter VA5 dc = $&b5
  alter VA4 dc = $&b4
  alter VA3 dc = $&b3
  alter VA2 dc = $&b2
  alter VA1 dc = $&b1
  alter VA0 dc = $&b0
  ac dec 40 1e3 1e10
  let t = -v(xi.tx)/v(xi.g2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  let pm[k] = 180 + phu
  let ugf[k] = fu/1e6
  let gdc[k] = tdb[0]
  destroy all
  let k = k + 1
end
let pm_deg = vecmin(pm)
let pm_deg_code0 = pm[0]
let pm_deg_code32 = pm[1]
let pm_deg_code63 = pm[2]
let ugf_mhz_code0 = ugf[0]
let ugf_mhz_code32 = ugf[1]
let ugf_mhz_code63 = ugf[2]
let gain_db_code32 = gdc[1]
echo "pm_deg = $&pm_deg"
echo "pm_deg_code0 = $&pm_deg_code0"
echo "pm_deg_code32 = $&pm_deg_code32"
echo "pm_deg_code63 = $&pm_deg_code63"
echo "ugf_mhz_code0 = $&ugf_mhz_code0"
echo "ugf_mhz_code32 = $&ugf_mhz_code32"
echo "ugf_mhz_code63 = $&ugf_mhz_code63"
echo "gain_db_code32 = $&gain_db_code32"
.endc
.end
