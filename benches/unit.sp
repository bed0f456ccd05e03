unit block: gm, rail and header against the DAC code, and the code that meets the target
.options method=gear reltol=1e-4

* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VDDR vddr 0 {vdd}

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
VSI iref irefi 0
XI irefi d5 d4 d3 d2 d1 d0 vbp vtl vcm vdd 0 idac

* RAIL OF TWO UNITS
* One unit is diode-connected and sets the trip point. The unit under test has its input and
* output held at that point through ideal copies, so the probe loads neither node.
Xrail vbp vh vddr 0 rail units=2
XT t t vh 0 gm_neg k=1
EIN isrc 0 t 0 1
VIN isrc in dc 0 ac 1
EOUT osrc 0 t 0 1
VOUT out osrc dc 0 ac 0
XD in out vh 0 gm_neg k=1

* RAIL CAPACITANCE
* A second rail with its header off, driven at the rail voltage of the calibrated code.
VBC vbc 0 {vdd}
Xrc vbc hc vbc 0 rail units=1
VHC hc 0 dc 0.9 ac 0

* MIM REFERENCE
* 30 x 30 um, 1.3548 pF with the typical area and edge coefficients.
VM mp 0 dc 0 ac 1
XCM mp 0 cap_cmim w=30u l=30u

.save i(VHC) v(hc) i(VSI) v(vddd) v(vh) v(t) v(vcm) v(vbp) v(iref) i(VDDR) i(VOUT) i(VM) v(in) v(mp)

.control
let vhi = 0
let cmim = 0
let irefv = vector(64)
let gmv = vector(64)
let vhv = vector(64)
let iuv = vector(64)
let vcmv = vector(64)
let code = 0
while code < 64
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
  op
  let vhi = v(vddd)
  let vhv[code] = v(vh)
  let iuv[code] = -i(VDDR)/2
  let vcmv[code] = v(vcm)
  let irefv[code] = i(VSI)
  ac lin 1 1e7 1e7
  let gmv[code] = -real(i(VOUT)/v(in))
  let cmim = imag(i(VM)/v(mp))/(2*pi*1e7)
  destroy all
  let code = code + 1
end

* TARGET
let mim_ratio = abs(cmim)/1.3548e-12
let target = 0.25e-3*mim_ratio
let err = abs(gmv - target)
let best = 0
let code = 1
while code < 64
  if err[code] < err[best]
    let best = code
  end
  let code = code + 1
end
let lsb = vector(63)
let code = 0
while code < 63
  let lsb[code] = 100*(gmv[code+1] - gmv[code])/gmv[code]
  let code = code + 1
end

let vhb = vhv[best]
alter VHC dc = $&vhb
alter VHC ac = 1
alter VM ac = 0
ac lin 1 1e7 1e7
let crail = imag(-i(VHC)/v(hc))/(2*pi*1e7)
let rail_cap_pf_cal = 1e12*crail

let target_ms = 1000*target
let cal_code = best
let margin_low = best
let margin_high = 63 - best
let gm_ms_cal = 1000*gmv[best]
let gm_err_pct_cal = 100*(gmv[best]/target - 1)
let vh_v_cal = vhv[best]
let hdr_vds_mv_cal = 1000*(vhi - vhv[best])
let iunit_ua_cal = 1e6*iuv[best]
let vcm_v_cal = vcmv[best]
let iref_ua_cal = 1e6*irefv[best]
let lsb_max_pct = vecmax(lsb)
let lsb_min_pct = vecmin(lsb)
echo "mim_ratio = $&mim_ratio"
echo "target_ms = $&target_ms"
echo "cal_code = $&cal_code"
echo "margin_low = $&margin_low"
echo "margin_high = $&margin_high"
echo "gm_ms_cal = $&gm_ms_cal"
echo "gm_err_pct_cal = $&gm_err_pct_cal"
echo "vh_v_cal = $&vh_v_cal"
echo "hdr_vds_mv_cal = $&hdr_vds_mv_cal"
echo "iunit_ua_cal = $&iunit_ua_cal"
echo "vcm_v_cal = $&vcm_v_cal"
echo "iref_ua_cal = $&iref_ua_cal"
echo "lsb_max_pct = $&lsb_max_pct"
echo "rail_cap_pf_cal = $&rail_cap_pf_cal"
echo "lsb_min_pct = $&lsb_min_pct"

foreach c 0 16 32 48 63
  let gm_ms = 1000*gmv[$c]
  let vh_v = vhv[$c]
  let hdr_vds_mv = 1000*(vhi - vhv[$c])
  let iunit_ua = 1e6*iuv[$c]
  let vcm_v = vcmv[$c]
  echo "gm_ms_code$c = $&gm_ms"
  echo "vh_v_code$c = $&vh_v"
  echo "hdr_vds_mv_code$c = $&hdr_vds_mv"
  echo "iunit_ua_code$c = $&iunit_ua"
  echo "vcm_v_code$c = $&vcm_v"
end
.endc
.end
