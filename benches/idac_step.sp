idac settling of vbp, vcm and a replica-side header current after 16 LSB code steps
.options method=gear reltol=1e-4

* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VRP vrp 0 {vdd}

* BIAS AND DAC
xbias iref vdd 0 bias
XI iref d5 d4 d3 d2 d1 d0 vbp vtl vcm vdd 0 idac

* CODE
* 16 to 32 at 100 ns, 32 to 48 at 700 ns, 48 to 32 at 1300 ns, edges of 50 ps at the buffer inputs.
VA5 a5 0 pwl(0 0 100n 0 100.05n {vddd})
VA4 a4 0 pwl(0 {vddd} 100n {vddd} 100.05n 0 700n 0 700.05n {vddd} 1300n {vddd} 1300.05n 0)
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

* REPLICA SIDE HEADERS
* 24 units of header, drains held at a typical rail voltage so that their current can be read.
XHR hr vbp vrp vrp sg13_lv_pmos w=240u l=0.5u ng=48
VHR hr 0 {vdd-0.25}

* FILTER LOW-PASS
XRF vbp vbpf 0 rppd w=0.5u l=40u b=0
XCF vbpf 0 cap_cmim w=50u l=50u

* VCM LOAD
Cvcm vcm 0 50f

.save v(vbp) v(vcm) i(VHR)

.control
let tmax = 0.2e-9
let vbp_lsb_0 = 0
let vcm_lsb_0 = 0
let ih_lsb_0 = 0
let vbp_lsb_1 = 0
let vcm_lsb_1 = 0
let ih_lsb_1 = 0
let step_pct = 0
let ih32_ua = 0
let vbp32_v = 0
let vcm32_v = 0
let pass = 0
while pass < 2
  tran 10p 1900n 0 $&tmax
  let ih = i(VHR)
  meas tran vbp16 avg v(vbp) from=80n to=100n
  meas tran vbp32 avg v(vbp) from=680n to=700n
  meas tran vbp48 avg v(vbp) from=1280n to=1300n
  meas tran vbp32b avg v(vbp) from=1880n to=1900n
  meas tran vcm16 avg v(vcm) from=80n to=100n
  meas tran vcm32 avg v(vcm) from=680n to=700n
  meas tran vcm48 avg v(vcm) from=1280n to=1300n
  meas tran vcm32b avg v(vcm) from=1880n to=1900n
  meas tran ih16 avg ih from=80n to=100n
  meas tran ih32 avg ih from=680n to=700n
  meas tran ih48 avg ih from=1280n to=1300n
  meas tran ih32b avg ih from=1880n to=1900n
  meas tran vbpa find v(vbp) at=140n
  meas tran vbpb find v(vbp) at=740n
  meas tran vbpc find v(vbp) at=1340n
  meas tran vcma find v(vcm) at=140n
  meas tran vcmb find v(vcm) at=740n
  meas tran vcmc find v(vcm) at=1340n
  meas tran iha find ih at=140n
  meas tran ihb find ih at=740n
  meas tran ihc find ih at=1340n
  let e1 = 16*abs((vbpa-vbp32)/(vbp32-vbp16))
  let e2 = 16*abs((vbpb-vbp48)/(vbp48-vbp32))
  let e3 = 16*abs((vbpc-vbp32b)/(vbp32b-vbp48))
  let e12 = (e1 + e2 + abs(e1 - e2))/2
  let vbp_lsb = (e12 + e3 + abs(e12 - e3))/2
  let e1 = 16*abs((vcma-vcm32)/(vcm32-vcm16))
  let e2 = 16*abs((vcmb-vcm48)/(vcm48-vcm32))
  let e3 = 16*abs((vcmc-vcm32b)/(vcm32b-vcm48))
  let e12 = (e1 + e2 + abs(e1 - e2))/2
  let vcm_lsb = (e12 + e3 + abs(e12 - e3))/2
  let e1 = 16*abs((iha-ih32)/(ih32-ih16))
  let e2 = 16*abs((ihb-ih48)/(ih48-ih32))
  let e3 = 16*abs((ihc-ih32b)/(ih32b-ih48))
  let e12 = (e1 + e2 + abs(e1 - e2))/2
  let ih_lsb = (e12 + e3 + abs(e12 - e3))/2
  if pass eq 0
    let vbp_lsb_0 = vbp_lsb
    let vcm_lsb_0 = vcm_lsb
    let ih_lsb_0 = ih_lsb
    let step_pct = 100*(ih32/ih16 - 1)
    let ih32_ua = 1e6*ih32
    let vbp32_v = vbp32
    let vcm32_v = vcm32
  else
    let vbp_lsb_1 = vbp_lsb
    let vcm_lsb_1 = vcm_lsb
    let ih_lsb_1 = ih_lsb
  end
  let tmax = tmax/2
  let pass = pass + 1
end
echo "vbp_err_lsb_40ns = $&vbp_lsb_0"
echo "vcm_err_lsb_40ns = $&vcm_lsb_0"
echo "header_err_lsb_40ns = $&ih_lsb_0"
echo "vbp_err_lsb_40ns_half_step = $&vbp_lsb_1"
echo "vcm_err_lsb_40ns_half_step = $&vcm_lsb_1"
echo "header_err_lsb_40ns_half_step = $&ih_lsb_1"
echo "header_step_pct_16_to_32 = $&step_pct"
echo "header_ua_code32 = $&ih32_ua"
echo "vbp_v_code32 = $&vbp32_v"
echo "vcm_v_code32 = $&vcm32_v"
.endc
.end
