idac start-up: header current after a supply ramp from 0 V with every node at 0 V
.options method=gear reltol=1e-4

* SUPPLIES
VDD vdd 0 pwl(0 0 100n {vdd})
VDDD vddd 0 pwl(0 0 100n {vddd})
VRP vrp 0 pwl(0 0 100n {vdd})

* BIAS AND DAC AT CODE 32
xbias iref vdd 0 bias
XB5 d5 vddd vddd 0 sg13g2_buf_1
XB4 d4 0 vddd 0 sg13g2_buf_1
XB3 d3 0 vddd 0 sg13g2_buf_1
XB2 d2 0 vddd 0 sg13g2_buf_1
XB1 d1 0 vddd 0 sg13g2_buf_1
XB0 d0 0 vddd 0 sg13g2_buf_1
XI iref d5 d4 d3 d2 d1 d0 vbp vtl vcm vdd 0 idac

* REPLICA SIDE HEADERS AND FILTER LOW-PASS
XHR hr vbp vrp vrp sg13_lv_pmos w=240u l=0.5u ng=48
VHR hr 0 pwl(0 0 100n {vdd-0.25})
XRF vbp vbpf 0 rppd w=0.5u l=40u b=0
XCF vbpf 0 cap_cmim w=50u l=50u

.save i(VHR) v(vbp) v(vcm)
.tran 1n 5.1u uic

* 1 us after the ramp against the settled value
.meas tran iearly find i(VHR) at=1.1u
.meas tran isettled find i(VHR) at=5.1u
.meas tran err_pct param='100*abs(iearly-isettled)/abs(isettled)'
.meas tran vcm_early find v(vcm) at=1.1u
.meas tran vcm_settled find v(vcm) at=5.1u
.end
