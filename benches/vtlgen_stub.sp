.subckt vtlgen vbp vcm vtl vdd vss

* STAND-IN DIVIDER
* Block benches of idac only. It draws no current from vbp or vcm.
XR1 vdd vtl vss rppd w=0.5u l=20u b=0
XR2 vtl vss vss rppd w=0.5u l=20u b=0
.ends
