clkgen phases with the enable
.param period=40n

* SUPPLIES
Vddd vddd 0 {vddd}
Vss vss 0 0

* CLOCK AND ENABLE
* The enable comes from the logic's buffer just after a rising edge, as in the loop.
Vclk clkin 0 pulse(0 {vddd} {period/4} 200p 200p {period/2-200p} {period})
Xclk clk clkin vddd vss sg13g2_buf_2
Venreq enreq 0 pwl(0 0 90.1n 0 90.2n {vddd} 290.1n {vddd} 290.2n 0)
Xen en enreq vddd vss sg13g2_buf_1

Xdut clk en phi1 phi1n phi2 phi2n vddd vss clkgen

* LOADS
* Gates of the replica's switches on each phase
XLp1a x1a phi1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XLp1b x1b phi1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XLp2a x2a phi2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XLp2b x2b phi2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XLp2n x2n phi2n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2
XLp1n x1n phi1n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2
Cw1 phi1 0 20f
Cw2 phi2 0 20f
Cw2n phi2n 0 10f
Cw1n phi1n 0 10f

.options method=gear reltol=1e-4
.tran 0.2n 400n
.save v(clk) v(en) v(phi1) v(phi1n) v(phi2) v(phi2n)

* NON-OVERLAP
* Third running cycle: phi2 falls before phi1 rises, phi1 falls before phi2 rises.
.meas tran t_phi2_fall when v(phi2)={vddd/2} fall=1 td=170n
.meas tran t_phi1_rise when v(phi1)={vddd/2} rise=1 td=170n
.meas tran t_phi1_fall when v(phi1)={vddd/2} fall=1 td=170n
.meas tran t_phi2_rise when v(phi2)={vddd/2} rise=1 td=185n
.meas tran t_phi2n_fall when v(phi2n)={vddd/2} fall=1 td=185n
.meas tran gap_rise_ps param='1e12*(t_phi1_rise-t_phi2_fall)'
.meas tran gap_fall_ps param='1e12*(t_phi2_rise-t_phi1_fall)'
.meas tran gap_fall_n_ps param='1e12*(t_phi2n_fall-t_phi1_fall)'
.meas tran t_phi1n_rise when v(phi1n)={vddd/2} rise=1 td=170n
.meas tran gap_fall_1n_ps param='1e12*(t_phi2_rise-t_phi1n_rise)'
.meas tran delay_phi1 trig v(clk) val={vddd/2} rise=1 td=170n targ v(phi1) val={vddd/2} rise=1 td=170n
.meas tran delay_phi1_ps param='1e12*delay_phi1'
.meas tran phi1_high_ns param='1e9*(t_phi1_fall-t_phi1_rise)'

* IDLE
* Before the enable and after it drops, phi1 stays low and phi2 high.
.meas tran phi1_idle_max max v(phi1) from=5n to=90n
.meas tran phi2_idle_min min v(phi2) from=5n to=90n
.meas tran phi1_after_max max v(phi1) from=300n to=400n
.meas tran phi2_after_min min v(phi2) from=320n to=400n
.meas tran idle_ok param='(phi1_idle_max < 0.1*vddd) && (phi2_idle_min > 0.9*vddd) && (phi1_after_max < 0.1*vddd) && (phi2_after_min > 0.9*vddd)'

.end
