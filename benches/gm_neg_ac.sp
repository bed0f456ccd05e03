gm_neg unit on a 50 pF rail: transconductance, phase, output conductance and capacitance at code 32
.options method=gear reltol=1e-4

* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* BIAS AND DAC AT CODE 32
xbias iref vdd 0 bias
XB5 d5 vddd vddd 0 sg13g2_buf_1
XB4 d4 0 vddd 0 sg13g2_buf_1
XB3 d3 0 vddd 0 sg13g2_buf_1
XB2 d2 0 vddd 0 sg13g2_buf_1
XB1 d1 0 vddd 0 sg13g2_buf_1
XB0 d0 0 vddd 0 sg13g2_buf_1
XI iref d5 d4 d3 d2 d1 d0 vbp vtl vcm vdd 0 idac

* RAIL OF TWO UNITS
* A diode-connected unit sets the trip point, and the unit under test has its input and output
* held there through ideal copies, so the probe loads neither node.
Xrail vbp vh vdd 0 rail units=2
XT t t vh 0 gm_neg k=1
EIN isrc 0 t 0 1
VIN isrc vs dc 0 ac 1
RS vs in 100
EOUT osrc 0 t 0 1
VOUT out osrc dc 0 ac 0
XD in out vh 0 gm_neg k=1

.save v(in) v(out) v(vh) v(t) i(VIN) i(VOUT)

.control
op
let vh_v = v(vh)
let vt_v = v(t)
let id_ua = 1e6*@n.xd.xn.nsg13_lv_nmos[ids]

ac dec 40 1e7 1e9
let y = -i(VOUT)/v(in)
let gmv = real(y)
let ph = 180/pi*cph(y)
let dev = 100*abs(gmv/gmv[0] - 1)
let flat_pct = vecmax(dev)
let phase_max_deg = vecmax(abs(ph))
let yin = i(VIN)/v(in)
let cinv = imag(yin)/(2*pi*frequency)
meas ac gm10 find gmv at=1e7
meas ac gm750 find gmv at=7.5e8
meas ac gm1g find gmv at=1e9
meas ac ph750 find ph at=7.5e8
meas ac ph1g find ph at=1e9
meas ac cin find cinv at=1e8

alter VIN ac=0
alter VOUT ac=1
ac lin 1 1e8 1e8
let yout = -i(VOUT)/v(out)
let gdsv = real(yout)
let coutv = imag(yout)/(2*pi*1e8)

let gm_ms_10meg = 1000*ac1.gm10
let gm_ms_750meg = 1000*ac1.gm750
let gm_ms_1g = 1000*ac1.gm1g
let flat_pct_10meg_1g = ac1.flat_pct
let phase_deg_750meg = ac1.ph750
let phase_deg_1g = ac1.ph1g
let phase_max_deg_10meg_1g = ac1.phase_max_deg
let gds_pct = 100*gdsv/ac1.gm10
let cin_ff = 1e15*ac1.cin
let cout_ff = 1e15*coutv
echo "gm_ms_10meg = $&gm_ms_10meg"
echo "gm_ms_750meg = $&gm_ms_750meg"
echo "gm_ms_1g = $&gm_ms_1g"
echo "flat_pct_10meg_1g = $&flat_pct_10meg_1g"
echo "phase_deg_750meg = $&phase_deg_750meg"
echo "phase_deg_1g = $&phase_deg_1g"
echo "phase_max_deg_10meg_1g = $&phase_max_deg_10meg_1g"
echo "gds_pct = $&gds_pct"
echo "cin_ff = $&cin_ff"
echo "cout_ff = $&cout_ff"
echo "id_ua = $&op1.id_ua"
echo "vh_v = $&op1.vh_v"
echo "vcm_unit_v = $&op1.vt_v"
.endc
.end
