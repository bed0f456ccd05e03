* ensdelayslope_core: calibration loop and the filter it tunes
.subckt ensdelayslope_core vdd vddd vss in out clk slope1 slope0 cal_en settle sel_p sel_n chop strobe d5 d4 d3 d2 d1 d0 cmp_out
Xloop vdd vddd vss clk slope1 slope0 cal_en settle sel_p sel_n chop strobe d5 d4 d3 d2 d1 d0 cmp_out vbp vtl vcm cal_loop

* FILTER BIAS
* The filter's headers see vbp and vtl through a low-pass, so a code step
* only has to settle the replica within the reset cycle. The 3.8 pF
* capacitors also keep signal coupled through header and follower gates
* from reaching the other cells.
XRfbp vbp vbpf vss rppd w=0.5u l=40u b=0
XRftl vtl vtlf vss rppd w=0.5u l=40u b=0
XCfbp vbpf vss cap_cmim w=50u l=50u
XCftl vtlf vss cap_cmim w=50u l=50u

* SIGNAL PATH
Xfilt in out vbpf vtlf vcm vdd vss filter
.ends ensdelayslope_core
