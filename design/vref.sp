.subckt vref vcm vtp vtn vdd vss

* BIAS
XRB vdd nb vss rppd w=0.5u l=40u b=8                 ; about 190k, 4 uA
XMB nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1
XMB2 pb nb vss vss sg13_lv_nmos w=2u l=2u ng=1
XMBP pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* VDD/6 REFERENCE
XD1 vdd d1 vss rppd w=0.5u l=38u b=0                 ; unit, about 20k
XD2 d1 d2 vss rppd w=0.5u l=38u b=0
XD3 d2 d3 vss rppd w=0.5u l=38u b=0
XD4 d3 d4 vss rppd w=0.5u l=38u b=0
XD5 d4 vr vss rppd w=0.5u l=38u b=0
XD6 vr vss vss rppd w=0.5u l=38u b=0

* VOLTAGE TO CURRENT
* The sink current is VDD/6 over four units, so vtp - vcm = 3 units times that current is
* VDD/8 and follows no resistor corner. The ladder puts vtn as far below vcm, so the SC
* resistor sees VDD/4 while vtn stays at 0.17 V or more at every corner.
XI1 ei vr si vdd sg13_lv_pmos w=8u l=4u ng=1         ; pmos pair for a 0.2 V input
XI2 oi s si vdd sg13_lv_pmos w=8u l=4u ng=1
XI3 ei ei vss vss sg13_lv_nmos w=2u l=8u ng=1        ; long load, ei sits near oi
XI4 oi ei vss vss sg13_lv_nmos w=2u l=8u ng=1
XI5 si pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XI6 f oi s vss sg13_lv_nmos w=16u l=1u ng=2          ; follower, drain is the sink
XCI oi vss cap_cmim w=10u l=10u                      ; dominant pole
XS1 s s1 vss rppd w=0.5u l=38u b=0
XS2 s1 s2 vss rppd w=0.5u l=38u b=0
XS3 s2 s3 vss rppd w=0.5u l=38u b=0
XS4 s3 vss vss rppd w=0.5u l=38u b=0

* LEVEL SHIFT, vtp - f = VDD/8
XF1 vtp f1 vss rppd w=0.5u l=38u b=0
XF2 f1 f2 vss rppd w=0.5u l=38u b=0
XF3 f2 f vss rppd w=0.5u l=38u b=0

* LADDER, mid tap held at vcm
XL1 vtp l1 vss rppd w=0.5u l=38u b=0
XL2 l1 m vss rppd w=0.5u l=38u b=0
XL3 m l3 vss rppd w=0.5u l=38u b=0
XL4 l3 vtn vss rppd w=0.5u l=38u b=0

* VTP BUFFER
* The input resistors XRA and XRB2 are where the loop-gain bench breaks each loop.
XRA f ga vss rppd w=0.5u l=10u b=0
XA1 ea ga ta vss sg13_lv_nmos w=4u l=1u ng=1         ; nmos pair, input common mode is vcm
XA2 fa vcm ta vss sg13_lv_nmos w=4u l=1u ng=1
XA1C da ca ea vss sg13_lv_nmos w=4u l=0.5u ng=1      ; cascode for gain
XA2C oa ca fa vss sg13_lv_nmos w=4u l=0.5u ng=1
XAD ca ca ta vss sg13_lv_nmos w=0.5u l=2u ng=1       ; cascode gate rides on the tail
XAS ca pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XA3 da da vdd vdd sg13_lv_pmos w=4u l=3u ng=1
XA4 oa da vdd vdd sg13_lv_pmos w=4u l=3u ng=1
XA5 ta nb vss vss sg13_lv_nmos w=4u l=2u ng=1
XA6 vtp oa vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4    ; sized so oa sits near da
XA7 vtp nb vss vss sg13_lv_nmos w=16u l=2u ng=4      ; class A sink, 45 uA
XRZA oa za vss rppd w=0.5u l=8u b=0                  ; nulling resistor
XCCA za vtp cap_cmim w=70.7u l=70.7u                 ; 7.5 pF, output pole set by the MOS decoupling
XCDA vtp vss cap_cmim w=80u l=80u                    ; 9.6 pF decoupling
XMDA vss vtp vss vss sg13_lv_nmos w=60u l=60u ng=6   ; about 45 pF more, inverted at every corner

* VTN BUFFER
XRB2 m gb vss rppd w=0.5u l=10u b=0
XB1 eb gb tb vss sg13_lv_nmos w=4u l=1u ng=1
XB2 fb vcm tb vss sg13_lv_nmos w=4u l=1u ng=1
XB1C db cb eb vss sg13_lv_nmos w=4u l=0.5u ng=1
XB2C ob cb fb vss sg13_lv_nmos w=4u l=0.5u ng=1
XBD cb cb tb vss sg13_lv_nmos w=0.5u l=2u ng=1
XBS cb pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XB3 db db vdd vdd sg13_lv_pmos w=4u l=3u ng=1
XB4 ob db vdd vdd sg13_lv_pmos w=4u l=3u ng=1
XB5 tb nb vss vss sg13_lv_nmos w=4u l=2u ng=1
XB6 vtn ob vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XB7 vtn nb vss vss sg13_lv_nmos w=24u l=2u ng=4      ; sink, 64 uA, also takes the ladder current
XRZB ob zb vss rppd w=0.5u l=8u b=0
XCCB zb vtn cap_cmim w=57.7u l=57.7u                 ; 5 pF, this loop feeds back half
XCDB vtn vss cap_cmim w=80u l=80u
XMDB vdd vtn vdd vdd sg13_lv_pmos w=60u l=60u ng=6   ; about 45 pF, pmos so vtn near 0.2 V still inverts it

* WIRE ESTIMATES
CWF f vss 5f
CWM m vss 5f
CWOA oa vss 3f
CWOB ob vss 3f
CWOI oi vss 3f
.ends
