gm_pos against gm_neg of the same k on one rail, VTL from its loop
.options method=gear reltol=1e-4
.param k=4 iunit=9u

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vbp 0 {iunit}
XB vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u

* TRIP POINT
XHC vbp hc vdd 0 rail units=1
XC vcm vcm hc 0 gm_neg k=1

* GAIN LOOP
* The loop sees the filter's vtl low-pass, and the cell reads the filtered node.
XG vbp vcm vtl vdd 0 vtlgen
XRF vtl vtlf 0 rppd w=0.5u l=40u b=0
XCF vtlf 0 cap_cmim w=50u l=50u

* DEVICES UNDER TEST
* Input and outputs follow vcm through ideal copies, so the bench adds no load to vcm.
XHD vbp hd vdd 0 rail units={7.4*k}
EIN isrc 0 vcm 0 1
VIN isrc vs dc 0 ac 1
RS vs in 100
VIN2 isrc vs2 dc 0 ac 1
RS2 vs2 in2 100
EOUT osrc 0 vcm 0 1
VOUT out osrc dc 0 ac 0
VNEG nout osrc dc 0 ac 0
XP in out hd vtlf 0 gm_pos k={k}
XN in2 nout hd 0 gm_neg k={k}

.save v(in) v(in2) v(out) v(nout) v(vcm) v(vtl) v(vtlf) v(hd) v(xp.t) v(xp.r) v(xg.ta) v(xg.tb) v(xg.vp) v(xg.vn) i(VIN) i(VIN2) i(VOUT) i(VNEG)

.control
op
let vcm_v = v(vcm)
let vtl_v = v(vtl)
let rail_v = v(hd)
let t_rest_mv = 1000*(v(xp.t) - v(vcm))
let trim_mv = 1000*(v(xp.t) - v(xp.r))
let trim_na = 1e9*@n.xp.xt.nsg13_lv_nmos[ids]
let replica_pct = 100*((v(xg.tb) - v(xg.ta))/(v(xg.vp) - v(xg.vn)) - 1)

ac dec 20 1e7 2e9
let yp = i(VOUT)/v(in)
let yn = -i(VNEG)/v(in2)
let gmp = real(yp)
let gmn = real(yn)
let rel = yp/yn
let ratio = 100*(real(rel) - 1)
let phase = 180/pi*cph(rel)
let phase_neg = 180/pi*cph(-yn)
let cinp = imag(i(VIN)/v(in))/(2*pi*frequency)
let cinn = imag(i(VIN2)/v(in2))/(2*pi*frequency)
meas ac gm_pos_10 find gmp at=1e7
meas ac gm_neg_10 find gmn at=1e7
meas ac ratio_10 find ratio at=1e7
meas ac phase_150 find phase at=1.5e8
meas ac phase_600 find phase at=6e8
meas ac ratio_600 find ratio at=6e8
meas ac phase_750 find phase at=7.5e8
meas ac phase_neg_750 find phase_neg at=7.5e8
meas ac ratio_750 find ratio at=7.5e8
meas ac cin_pos find cinp at=1e8
meas ac cin_neg find cinn at=1e8

* OUTPUT CONDUCTANCE
alter VIN ac=0
alter VIN2 ac=0
alter VOUT ac=1
alter VNEG ac=1
ac lin 1 1e8 1e8
let gout_p = -real(i(VOUT)/v(out))
let gout_n = -real(i(VNEG)/v(nout))

let ratio_pct = ac1.ratio_10
let phase_deg = ac1.phase_750
let gm_pos_ms = 1000*ac1.gm_pos_10
let gm_neg_ms = 1000*ac1.gm_neg_10
let gout_ratio = gout_p/gout_n
let cin_ratio = ac1.cin_pos/ac1.cin_neg
echo "ratio_pct = $&ratio_pct"
echo "phase_deg = $&phase_deg"
echo "phase_150meg_deg = $&ac1.phase_150"
echo "phase_600meg_deg = $&ac1.phase_600"
echo "gm_neg_phase_750meg_deg = $&ac1.phase_neg_750"
echo "ratio_600meg_pct = $&ac1.ratio_600"
echo "ratio_750meg_pct = $&ac1.ratio_750"
echo "gm_pos_ms = $&gm_pos_ms"
echo "gm_neg_ms = $&gm_neg_ms"
echo "gout_ratio = $&gout_ratio"
echo "cin_ratio = $&cin_ratio"
echo "t_rest_mv = $&op1.t_rest_mv"
echo "trim_mv = $&op1.trim_mv"
echo "trim_na = $&op1.trim_na"
echo "replica_gain_pct = $&op1.replica_pct"
echo "vcm_v = $&op1.vcm_v"
echo "vtl_v = $&op1.vtl_v"
echo "rail_v = $&op1.rail_v"
.endc
.end
