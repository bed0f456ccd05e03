VTL settling after a 16 LSB step of the unit current
.options method=gear reltol=1e-4
.param iunit=9u ctyp=3.758
.csparam ctyp={ctyp}

* SUPPLY AND BIAS
* The unit current steps by a quarter at 100 ns with a 1 ns edge.
VDD vdd 0 {vdd}
IB vbp 0 dc {iunit}
VSTEP st 0 pwl(0 0 100n 0 101n 1)
GSTEP vbp 0 st 0 {0.25*iunit}
XB vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2  ; one rail unit of header, so a rail unit carries iunit
XHC vbp hc vdd 0 rail units=16
XC vcm vcm hc 0 gm_neg k=16

* UNIT GM PROBE
* A gm_neg of k = 4 on its own rail and the MIM reference set the calibrated unit current.
VCM cm 0 dc 0 ac 1
XCM cm 0 cap_cmim w=50u l=50u
XHQ vbp hq vdd 0 rail units=4
EPIN psrc 0 vcm 0 1
VPIN psrc pin dc 0 ac 1
EPOUT posrc 0 vcm 0 1
VNEG pout posrc dc 0 ac 0
XQ pin pout hq 0 gm_neg k=4

* GAIN LOOP AND LOAD
XG vbp vcm vtl vdd 0 vtlgen
XRF vtl vtlf 0 rppd w=0.5u l=40u b=0
XCF vtlf 0 cap_cmim w=50u l=50u
XH8 vbp h8 vdd 0 rail units={7.4*8}
XP8 vcm o8 h8 vtl 0 gm_pos k=8
XN8 o8 o8 h8 0 gm_neg k=8
XH9 vbp h9 vdd 0 rail units={7.4*9}
XP9 vcm o9 h9 vtlf 0 gm_pos k=9
XN9 o9 o9 h9 0 gm_neg k=9

.save v(pin) i(VNEG) i(VCM) v(vtl) v(vtlf) v(xg.ta) v(xg.tb) v(xg.vp) v(xg.vn)

.control
* UNIT CURRENT
* A few Newton steps on the unit current, with gm taken as I^0.7 in moderate inversion.
ac lin 1 1e7 1e7
let mim = -1e12*imag(i(VCM))/(2*pi*1e7)
set mimplot = $curplot
setplot const
let iu = 9e-6
let step = 0
let target = 0.2354e-3*4*{$mimplot}.mim/ctyp
while step < 5
  alter IB dc = $&iu
  ac lin 1 1e7 1e7
  let gmn_now = real(-i(VNEG)/v(pin))
  set gmplot = $curplot
  setplot const
  let iu = iu*(target/{$gmplot}.gmn_now)^1.43
  let step = step + 1
end
alter IB dc = $&iu
let iunit_ua = 1e6*iu
echo "iunit_ua = $&iunit_ua"
let gstep = 0.25*iu
alter GSTEP gain = $&gstep

* STEP
tran 0.5n 600n 0 0.5n
let gain = (v(xg.tb) - v(xg.ta))/(v(xg.vp) - v(xg.vn))
meas tran gain_final avg gain from=580n to=600n
meas tran gain_40 find gain at=141n
meas tran gain_80 find gain at=181n
meas tran vtl_end avg v(vtl) from=580n to=600n
meas tran vtl_40 find v(vtl) at=141n
meas tran vtl_before find v(vtl) at=99n
let gain_err_40ns_pct = 100*(gain_40 - gain_final)/gain_final
let gain_err_80ns_pct = 100*(gain_80 - gain_final)/gain_final
let vtl_err_40ns_mv = 1000*(vtl_40 - vtl_end)
let vtl_move_mv = 1000*(vtl_end - vtl_before)
echo "gain_err_40ns_pct = $&gain_err_40ns_pct"
echo "gain_err_80ns_pct = $&gain_err_80ns_pct"
echo "vtl_err_40ns_mv = $&vtl_err_40ns_mv"
echo "vtl_move_mv = $&vtl_move_mv"
echo "gain_end = $&gain_final"
.endc
.end
