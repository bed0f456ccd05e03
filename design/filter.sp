* filter: input buffer, four all-pass cells and the output buffer
.subckt filter in out vbp vtl vcm hold vdd vss
Xin in f0 vbp vcm hold vdd vss inbuf
X1 f0 f1 vbp vtl vdd vss ap1
X2 f1 f2 vbp vtl vdd vss ap2
X3 f2 f3 vbp vtl vdd vss ap3
X4 f3 f4 vbp vtl vdd vss ap4
Xout f4 out vbp vcm vdd vss outbuf
.ends filter
