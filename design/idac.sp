.subckt idac iref d5 d4 d3 d2 d1 d0 vbp vtl vcm vdd vss

* REFERENCE
XREF iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2  ; load of the bias block, keep as drawn
XMR gp iref vss vss sg13_lv_nmos w=1.43u l=1u ng=1  ; centres the corners on the code range
XPD gp gp vdd vdd sg13_lv_pmos w=30u l=2u ng=15  ; 15 units

* MANTISSA
* I(y) is 56 + m units, m = d3..d0, so one step is 1/56 of the segment's first code.
* Every unit stays on and is steered to y or dumped, which keeps gp quiet on a code step.
XBF sf gp vdd vdd sg13_lv_pmos w=112u l=2u ng=56  ; 56 units
XYF sf vss y vdd sg13_lv_pmos w=56u l=0.13u ng=56  ; always on, same drop as the bit switches
XB0 s0 gp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XY0 s0 dn0 y vdd sg13_lv_pmos w=1u l=0.13u ng=1
XZ0 s0 d0 vss vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIP0 dn0 d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN0 dn0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XB1 s1 gp vdd vdd sg13_lv_pmos w=4u l=2u ng=2
XY1 s1 dn1 y vdd sg13_lv_pmos w=2u l=0.13u ng=2
XZ1 s1 d1 vss vdd sg13_lv_pmos w=2u l=0.13u ng=2
XIP1 dn1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN1 dn1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XB2 s2 gp vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XY2 s2 dn2 y vdd sg13_lv_pmos w=4u l=0.13u ng=4
XZ2 s2 d2 vss vdd sg13_lv_pmos w=4u l=0.13u ng=4
XIP2 dn2 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN2 dn2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XB3 s3 gp vdd vdd sg13_lv_pmos w=16u l=2u ng=8
XY3 s3 dn3 y vdd sg13_lv_pmos w=8u l=0.13u ng=8
XZ3 s3 d3 vss vdd sg13_lv_pmos w=8u l=0.13u ng=8
XIP3 dn3 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN3 dn3 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* SEGMENT DECODE
* t1 = d5 or d4, t2 = d5, t3 = d5 and d4, each with its complement.
XO1P a1 d5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  ; nor
XO2P t1n d4 a1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XO1N t1n d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XO2N t1n d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XT1P t1 t1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XT1N t1 t1n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XA1P t3n d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; nand
XA2P t3n d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XA1N t3n d5 a3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XA2N a3 d4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XT3P t3 t3n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XT3N t3 t3n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XT2P t2n d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XT2N t2n d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* SEGMENT GAIN
* The output is I(y) times 1, 1.257, 1.58 or 1.987. Each segment ratio is the mantissa's span
* plus one step as measured, not 1 + 16/56, because output conductance of the NMOS mirror
* and the headers takes about 12 % off each step.
XND y y vss vss sg13_lv_nmos w=30u l=2u ng=30  ; 30 units
XG0 o0 y vss vss sg13_lv_nmos w=30u l=2u ng=30  ; always to x
XS0 x vdd o0 vss sg13_lv_nmos w=4u l=0.13u ng=2
XG1 o1 y vss vss sg13_lv_nmos w=7.7u l=2u ng=8
XS1 x t1 o1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XR1 vdd t1n o1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XG2 o2 y vss vss sg13_lv_nmos w=9.7u l=2u ng=10
XS2 x d5 o2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XR2 vdd t2n o2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XG3 o3 y vss vss sg13_lv_nmos w=12.2u l=2u ng=12
XS3 x t3 o3 vss sg13_lv_nmos w=1.4u l=0.13u ng=1
XR3 vdd t3n o3 vss sg13_lv_nmos w=1.4u l=0.13u ng=1

* REFERENCE SHARE
* A seventh of each segment device sinks into its own PMOS diode, which feeds one unit on a
* rail of its own. Its trip point tr is the loop's target.
XH0 q0 y vss vss sg13_lv_nmos w=4.3u l=2u ng=4
XK0 z vdd q0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XH1 q1 y vss vss sg13_lv_nmos w=1.1u l=2u ng=1
XK1 z t1 q1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XJ1 vdd t1n q1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XH2 q2 y vss vss sg13_lv_nmos w=1.39u l=2u ng=1
XK2 z d5 q2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XJ2 vdd t2n q2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XH3 q3 y vss vss sg13_lv_nmos w=1.74u l=2u ng=1
XK3 z t3 q3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XJ3 vdd t3n q3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XPZ z z vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
XPR hr z vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
XUR tr tr hr vss gm_neg k=1

* MASTER
* Eight header units into x, where the segment devices sink seven eighths of the DAC current
* and one unit carries the rest. The loop below sets vbp so that this unit matches the
* reference unit, so x sits at a rail voltage and the master works at the headers' own
* drain voltage (0.13 to 0.6 V over corners), and every rail unit carries the reference share.
XM x vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
XUX tx tx x vss gm_neg k=1

* VBP LOOP
* A PMOS pair compares tx with tr, and its right-hand current, mirrored 12 times, works
* against a fixed source at vbp. The source is about 6 % short of the balanced sink, so vbp
* starts low and the headers turn on while both trip points sit near 0 V.
XRG tx g2 vss rppd w=0.5u l=4u b=0  ; 2 kohm, the loop-gain bench injects across it
XAT ta gp vdd vdd sg13_lv_pmos w=64u l=2u ng=32  ; 32 units, 17 uA at typ
XA1 m1 tr ta ta sg13_lv_pmos w=16u l=0.5u ng=8
XA2 m2 g2 ta ta sg13_lv_pmos w=16u l=0.5u ng=8
XL1 m1 m1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XL2 m2 m2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XO vbp m2 vss vss sg13_lv_nmos w=12u l=0.5u ng=12  ; 12 times the right-hand current
XOP vbp gp vdd vdd sg13_lv_pmos w=360u l=2u ng=180  ; 180 units
XCB vdd vbp vdd vdd sg13_lv_pmos w=70u l=35u ng=7  ; dominant pole

* VCM
* Trip point of eight units on a rail of their own, fed from their own header. The rail has
* no decoupling, so vcm follows a code step within a few ns.
XHV hv vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
XDV vcm vcm hv vss gm_neg k=8
XCV vcm vss cap_cmim w=36u l=36u  ; 2 pF for the reset switches

* VTL
Xvtl vbp vcm vtl vdd vss vtlgen

* WIRE ESTIMATE
Cy y vss 5f
Cvbp vbp vss 20f
Cx x vss 10f
Cm2 m2 vss 5f
Cz z vss 5f
Chr hr vss 5f
Chv hv vss 10f
.ends
