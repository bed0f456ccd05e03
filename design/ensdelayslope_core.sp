* ensdelayslope_core: calibration loop and the filter it tunes
.subckt ensdelayslope_core vdd vddd vss in out clk slope1 slope0 cal_en settle sel_p sel_n chop strobe d5 d4 d3 d2 d1 d0 cmp_out
Xloop vdd vddd vss clk slope1 slope0 cal_en settle sel_p sel_n chop strobe d5 d4 d3 d2 d1 d0 cmp_out vbp vtl vcm cal_loop

* FILTER BIAS
Xlp vbp vtl vbpf vtlf vss biaslp

* SIGNAL PATH
Xfilt in out vbpf vtlf vcm cal_en vdd vss filter
.ends ensdelayslope_core
