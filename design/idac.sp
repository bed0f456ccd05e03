.subckt idac iref d5 d4 d3 d2 d1 d0 vbp vtl vcm vdd vss

* REFERENCE
XREF iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2  ; load of the bias block, keep as drawn

* HEADER MIRROR MASTER
* Four rail units, so each rail unit carries a quarter of the DAC current.
XM vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* FIXED SHARE
* Units of about 0.42 uA, 63 + D of them.
XFS vbp vdd sf vss sg13_lv_nmos w=2u l=0.13u ng=1
XF sf iref vss vss sg13_lv_nmos w=31.5u l=6u ng=63

* BINARY BRANCHES
XS0 vbp d0 s0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XB0 s0 iref vss vss sg13_lv_nmos w=0.5u l=6u ng=1
XS1 vbp d1 s1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XB1 s1 iref vss vss sg13_lv_nmos w=1u l=6u ng=2
XS2 vbp d2 s2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XB2 s2 iref vss vss sg13_lv_nmos w=2u l=6u ng=4
XS3 vbp d3 s3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XB3 s3 iref vss vss sg13_lv_nmos w=4u l=6u ng=8
XS4 vbp d4 s4 vss sg13_lv_nmos w=2u l=0.13u ng=1
XB4 s4 iref vss vss sg13_lv_nmos w=8u l=6u ng=16
XS5 vbp d5 s5 vss sg13_lv_nmos w=2u l=0.13u ng=1
XB5 s5 iref vss vss sg13_lv_nmos w=16u l=6u ng=32

* VCM
XRV vbp hv vdd vss rail units=1
XDV vcm vcm hv vss gm_neg k=1

* VTL
Xvtl vbp vcm vtl vdd vss vtlgen

* WIRE ESTIMATE
Cvbp vbp vss 5f
.ends
