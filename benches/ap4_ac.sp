ap4 alone at the calibrated unit current: f0 and Q against synth/cells.csv, and the peak of A
.options method=gear reltol=1e-4
.param iunit=9u ctyp=3.758 f0_table=0.75207e9 q_table=2.1961
.csparam ctyp={ctyp} f0_table={f0_table} q_table={q_table}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vbp 0 {iunit}
XB vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2  ; one rail unit of header, so a rail unit carries iunit

* TRIP POINT
XHC vbp hc vdd 0 rail units=16
XC vcm vcm hc 0 gm_neg k=16

* GAIN LOOP
XG vbp vcm vtl vdd 0 vtlgen
XRF vtl vtlf 0 rppd w=0.5u l=40u b=0
XCF vtlf 0 cap_cmim w=50u l=50u

* MIM REFERENCE
* The unit current is set for a unit gm of 0.2354 mS times this capacitor's value against
* its typ value, as calibration would set it.
VCM cm 0 dc 0 ac 0
XCM cm 0 cap_cmim w=50u l=50u
XHR vbp hr vdd 0 rail units=4
EREF rsrc 0 vcm 0 1
VREF rsrc rin dc 0 ac 0
XR rin rout hr 0 gm_neg k=4
EROUT rosrc 0 vcm 0 1
VROUT rout rosrc dc 0 ac 0

* CELL UNDER TEST
* The input rests at the trip point through an ideal copy and a 100 ohm source, and the
* output drives outbuf into the slicer load, as in the filter.
EIN isrc 0 vcm 0 1
VIN isrc vs dc 0 ac 0
RS vs in 100
XDUT in out vbp vtlf vdd 0 ap4
XOB out obuf vbp vcm vdd 0 outbuf
CL obuf 0 150f

.save v(in) v(out) v(xdut.a) v(vcm) v(vtlf) v(rin) i(VCM) i(VROUT)

.control
* UNIT CURRENT
alter VCM ac=1
ac lin 1 1e7 1e7
let mim = -1e12*imag(i(VCM))/(2*pi*1e7)
set mimplot = $curplot
alter VCM ac=0
alter VREF ac=1
setplot const
let iu = 9e-6
let step = 0
let target = 0.2354e-3*4*{$mimplot}.mim/ctyp
while step < 5
  alter IB dc = $&iu
  ac lin 1 1e7 1e7
  let gm_now = real(-i(VROUT)/v(rin))
  set gmplot = $curplot
  setplot const
  let iu = iu*(target/{$gmplot}.gm_now)^1.43
  let step = step + 1
end
alter IB dc = $&iu
alter VREF ac=0
alter VIN ac=1
let iunit_ua = 1e6*iu
echo "iunit_ua = $&iunit_ua"

* CELL RESPONSE
* H = -out/in is the all-pass. Its phase crosses -180 deg at f0, where the group delay is 4 Q/w0.
ac dec 400 1e7 4e9
let h = -v(out)/v(in)
let ph = cph(h)
let gd = -deriv(ph)/(2*pi)
let apk = abs(v(xdut.a)/v(in))
meas ac f0_hz when ph=-3.14159265
meas ac gd_f0 find gd at=f0_hz
meas ac a_peak max apk
let f0_ghz = f0_hz/1e9
let q = pi*f0_hz*gd_f0/2
let f0_err_pct = 100*(f0_hz/f0_table - 1)
let q_err_pct = 100*(q/q_table - 1)
echo "f0_ghz = $&f0_ghz"
echo "q = $&q"
echo "f0_err_pct = $&f0_err_pct"
echo "q_err_pct = $&q_err_pct"
.endc
.end
