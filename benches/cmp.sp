cmp offset by slow differential ramp
.param vcm=0.42 vcmlow=0.34 vcmhigh=0.5 span=12m ncycle=64 period=40n
.param tramp={ncycle*period}
.param step={span/ncycle}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0

* CLOCK
* High for a whole cycle in four, as the logic's strobe is.
Vclk clkin 0 pulse(0 {vddd} {period/2} 200p 200p {period-200p} {2*period})
Xclk clk clkin vddd vss sg13g2_buf_4

* INPUT RAMP ON HOLD CAPACITORS
* The main copy sits at the middle of the common-mode range and gives the
* offset row; the two others check both ends of it.
.subckt ramp p n vdd vddd vss clk level=0.42
Vinp srcp 0 pwl(0 {level-span/4} {tramp} {level+span/4})
Vinn srcn 0 pwl(0 {level+span/4} {tramp} {level-span/4})
Rinp srcp p 1k
Rinn srcn n 1k
Cholp p 0 2.5p
Choln n 0 2.5p
Xdut p n clk outp outn vdd vss strongarm
Xloadp lp outp vddd vss sg13g2_buf_2
Xloadn ln outn vddd vss sg13g2_buf_1
.ends
Xmid p n vdd vddd vss clk ramp level={vcm}
Xlow pl nl vdd vddd vss clk ramp level={vcmlow}
Xhigh ph nh vdd vddd vss clk ramp level={vcmhigh}

* KICKBACK ON THE HOLD CAPACITORS
Bkick kick 0 v='v(p)-v(n)-v(xmid.srcp)+v(xmid.srcn)'
Bkickcm kickcm 0 v='v(p)-v(xmid.srcp)'

.ic v(xmid.outp)=0 v(xmid.outn)={vdd} v(xlow.outp)=0 v(xlow.outn)={vdd} v(xhigh.outp)=0 v(xhigh.outn)={vdd}
.options method=gear reltol=1e-4
.tran 1n {tramp}
.save v(xmid.outp) v(xlow.outp) v(xhigh.outp) v(xmid.srcp) v(xlow.srcp) v(xhigh.srcp) v(kick) v(kickcm) i(Vdd)

* The first decision after the threshold is crossed sets outp. Half of the two-cycle
* ramp step is taken off because the threshold lies between this decision and the last.
.meas tran vflip find v(xmid.srcp) when v(xmid.outp)=0.5 rise=1 td={period}
.meas tran offset_mv param='(2*(vflip-vcm)-step)*1e3'
.meas tran vflip_low find v(xlow.srcp) when v(xlow.outp)=0.5 rise=1 td={period}
.meas tran offset_low_mv param='(2*(vflip_low-vcmlow)-step)*1e3'
.meas tran vflip_high find v(xhigh.srcp) when v(xhigh.outp)=0.5 rise=1 td={period}
.meas tran offset_high_mv param='(2*(vflip_high-vcmhigh)-step)*1e3'
.meas tran kick_high max v(kick) from={10*period} to={12*period}
.meas tran kick_low min v(kick) from={10*period} to={12*period}
.meas tran kick_mv param='1e3*max(kick_high,-kick_low)'
.meas tran kick_cm_high max v(kickcm) from={10*period} to={12*period}
.meas tran kick_cm_low min v(kickcm) from={10*period} to={12*period}
.meas tran kick_cm_mv param='1e3*max(kick_cm_high,-kick_cm_low)'
.meas tran isupply avg i(Vdd) from={period/2} to={period/2+16*period}
.meas tran power_uw param='-isupply*vdd*1e6/3'
.end
