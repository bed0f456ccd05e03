gm_pos against gm_neg of the same k on one rail, VTL from its loop, at the calibrated unit current
.options method=gear reltol=1e-4
.param k=4 iunit=9u ctyp=3.758
.csparam k={k} ctyp={ctyp}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vbp 0 {iunit}
XB vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2  ; one rail unit of header, so a rail unit carries iunit

* TRIP POINT
* Sixteen units settle the vcm rail sixteen times faster than one, as a reference must
* settle within one clock cycle.
XHC vbp hc vdd 0 rail units=16
XC vcm vcm hc 0 gm_neg k=16

* GAIN LOOP
* The loop sees the filter's vtl low-pass, and the cell reads the filtered node.
XG vbp vcm vtl vdd 0 vtlgen
XRF vtl vtlf 0 rppd w=0.5u l=40u b=0
XCF vtlf 0 cap_cmim w=50u l=50u

* MIM REFERENCE
* Calibration makes Gm follow the MIM capacitance, so the unit current is set for a unit gm
* of 0.2354 mS times this capacitor's value against its typ value of 3.758 pF.
VCM cm 0 dc 0 ac 1
XCM cm 0 cap_cmim w=50u l=50u

* DEVICES UNDER TEST
* Inputs and outputs sit at the trip point of their own rail, as the nodes of a cell do,
* through ideal copies of a diode-connected unit that adds no load.
XHD vbp hd vdd 0 rail units={7.4*k+1}
XTR trip trip hd 0 gm_neg k=1
EIN isrc 0 trip 0 1
VIN isrc vs dc 0 ac 1
RS vs in 100
VIN2 isrc vs2 dc 0 ac 1
RS2 vs2 in2 100
EOUT osrc 0 trip 0 1
VOUT out osrc dc 0 ac 0
VNEG nout osrc dc 0 ac 0
XP in out hd vtlf 0 gm_pos k={k}
XN in2 nout hd 0 gm_neg k={k}

.save v(trip) v(in) v(in2) v(out) v(nout) v(vcm) v(vtl) v(vtlf) v(hd) v(xp.t) v(xp.r) v(xg.ta) v(xg.tb) v(xg.vp) v(xg.vn) i(VIN) i(VIN2) i(VOUT) i(VNEG) i(VCM)

.control
* AT THE NOMINAL UNIT CURRENT
ac lin 1 7.5e8 7.5e8
let fixed_rel = (i(VOUT)/v(in))/(-i(VNEG)/v(in2))
let phase_9ua_deg = 180/pi*cph(fixed_rel)
echo "phase_9ua_deg = $&phase_9ua_deg"
ac lin 1 1e7 1e7
let ratio_9ua_pct = 100*(real((i(VOUT)/v(in))/(-i(VNEG)/v(in2))) - 1)
echo "ratio_9ua_pct = $&ratio_9ua_pct"

* UNIT CURRENT
* A few Newton steps on the unit current, with gm taken as I^0.7 in moderate inversion.
let mim = -1e12*imag(i(VCM))/(2*pi*1e7)
echo "mim_pf = $&mim"
set mimplot = $curplot
setplot const
let iu = 9e-6
let step = 0
let target = 0.2354e-3*k*{$mimplot}.mim/ctyp
while step < 5
  alter IB dc = $&iu
  ac lin 1 1e7 1e7
  let gmn_now = real(-i(VNEG)/v(in2))
  set gmplot = $curplot
  setplot const
  let iu = iu*(target/{$gmplot}.gmn_now)^1.43
  let step = step + 1
end
alter IB dc = $&iu
let iunit_ua = 1e6*iu
echo "iunit_ua = $&iunit_ua"

* OPERATING POINT
op
let vcm_v = v(vcm)
let vtl_v = v(vtl)
let rail_v = v(hd)
let t_rest_mv = 1000*(v(xp.t) - v(trip))
let trim_mv = 1000*(v(xp.t) - v(xp.r))
let trim_na = 1e9*@n.xp.xt.nsg13_lv_nmos[ids]
let replica_gain_pct = 100*((v(xg.tb) - v(xg.ta))/(v(xg.vp) - v(xg.vn)) - 1)
echo "vcm_v = $&vcm_v"
echo "vtl_v = $&vtl_v"
echo "rail_v = $&rail_v"
echo "t_rest_mv = $&t_rest_mv"
echo "trim_mv = $&trim_mv"
echo "trim_na = $&trim_na"
echo "replica_gain_pct = $&replica_gain_pct"

* TRANSCONDUCTANCE AND PHASE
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
meas ac ratio_pct find ratio at=1e7
meas ac phase_deg find phase at=7.5e8
meas ac phase_150meg_deg find phase at=1.5e8
meas ac phase_600meg_deg find phase at=6e8
meas ac ratio_600meg_pct find ratio at=6e8
meas ac ratio_750meg_pct find ratio at=7.5e8
meas ac gm_neg_phase_750meg_deg find phase_neg at=7.5e8
meas ac cin_pos find cinp at=1e8
meas ac cin_neg find cinn at=1e8
let gm_pos_ms = 1000*gm_pos_10
let gm_neg_ms = 1000*gm_neg_10
let cin_ratio = cin_pos/cin_neg
echo "gm_pos_ms = $&gm_pos_ms"
echo "gm_neg_ms = $&gm_neg_ms"
echo "cin_ratio = $&cin_ratio"

* OUTPUT CONDUCTANCE
alter VIN ac=0
alter VIN2 ac=0
alter VOUT ac=1
alter VNEG ac=1
ac lin 1 1e8 1e8
let gout_ratio = real(i(VOUT)/v(out))/real(i(VNEG)/v(nout))
echo "gout_ratio = $&gout_ratio"
.endc
.end
