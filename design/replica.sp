* replica: calibration replica, one gm_pos unit chopped against a switched-capacitor resistor
.subckt replica vbp vtl vcm vtp vtn phi1 phi2 chop rst slope1 slope0 p n vdd vss

* CONTROL DECODE
* Local inverters give the complements that the transmission gates need.
Xichop chopb chop vdd vss sg13g2_inv_1
Xirst rstb rst vdd vss sg13g2_inv_1
Xiphi1 phi1b phi1 vdd vss sg13g2_inv_1
Xiphi2 phi2b phi2 vdd vss sg13g2_inv_1

* output to P on positive trials, to N on negative ones, to the dump in reset
Xselp selp chopb rst vdd vss sg13g2_nor2_1
Xseln seln chop rst vdd vss sg13g2_nor2_1
Xiselp selpb selp vdd vss sg13g2_inv_1
Xiseln selnb seln vdd vss sg13g2_inv_1

* capacitor charged to the opposite reference, then dumped on the same node
Xrefl_n reflb phi2 chop vdd vss sg13g2_nand2_1
Xrefh_n refhb phi2 chopb vdd vss sg13g2_nand2_1
Xdmpp_n dmppb phi1 chop vdd vss sg13g2_nand2_1
Xdmpn_n dmpnb phi1 chopb vdd vss sg13g2_nand2_1
Xrefl refl reflb vdd vss sg13g2_inv_1
Xrefh refh refhb vdd vss sg13g2_inv_1
Xdmpp dmpp dmppb vdd vss sg13g2_inv_1
Xdmpn dmpn dmpnb vdd vss sg13g2_inv_1

* slope units: A is in except at 01, B only at 10
Xis1 slope1b slope1 vdd vss sg13g2_inv_1
Xis0 slope0b slope0 vdd vss sg13g2_inv_1
Xena_n enab slope1b slope0 vdd vss sg13g2_nand2_1
Xena ena enab vdd vss sg13g2_inv_1
Xenb_n enbb slope1 slope0b vdd vss sg13g2_nand2_1
Xenb enb enbb vdd vss sg13g2_inv_1

* INPUT LADDER
* Vt/dV = 1 + 2 Rtop/Rmid = 12 with 11 and 2 units, so the target is a
* resistor ratio. Units of about 4.2 kohm keep the load on vref near 6 uA.
* The mid tap is vcm itself: vref follows a code step within about 50 ns,
* and tying the middle to vcm cuts that lag at the taps twelvefold.
XRt1 vtp t1 vss rppd w=0.5u l=8u b=0
XRt2 t1 t2 vss rppd w=0.5u l=8u b=0
XRt3 t2 t3 vss rppd w=0.5u l=8u b=0
XRt4 t3 t4 vss rppd w=0.5u l=8u b=0
XRt5 t4 t5 vss rppd w=0.5u l=8u b=0
XRt6 t5 t6 vss rppd w=0.5u l=8u b=0
XRt7 t6 t7 vss rppd w=0.5u l=8u b=0
XRt8 t7 t8 vss rppd w=0.5u l=8u b=0
XRt9 t8 t9 vss rppd w=0.5u l=8u b=0
XRt10 t9 t10 vss rppd w=0.5u l=8u b=0
XRt11 t10 tapp vss rppd w=0.5u l=8u b=0
XRm1 tapp vcm vss rppd w=0.5u l=8u b=0
XRm2 vcm tapn vss rppd w=0.5u l=8u b=0
XRb1 tapn b1 vss rppd w=0.5u l=8u b=0
XRb2 b1 b2 vss rppd w=0.5u l=8u b=0
XRb3 b2 b3 vss rppd w=0.5u l=8u b=0
XRb4 b3 b4 vss rppd w=0.5u l=8u b=0
XRb5 b4 b5 vss rppd w=0.5u l=8u b=0
XRb6 b5 b6 vss rppd w=0.5u l=8u b=0
XRb7 b6 b7 vss rppd w=0.5u l=8u b=0
XRb8 b7 b8 vss rppd w=0.5u l=8u b=0
XRb9 b8 b9 vss rppd w=0.5u l=8u b=0
XRb10 b9 b10 vss rppd w=0.5u l=8u b=0
XRb11 b10 vtn vss rppd w=0.5u l=8u b=0

* CHOPPED INPUT
XMinpn tapp chop gin vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMinpp tapp chopb gin vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMinnn tapn chopb gin vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMinnp tapn chop gin vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_gin gin vss 3f

* REPLICA RAIL
Xrail vbp hr vdd vss rail units=7

* REPLICA TRANSCONDUCTOR
Xgm gin gout hr vtl vss gm_pos k=1
Cw_gout gout vss 5f

* OUTPUT STEERING
* Switches are small because the output current is only Gm dV (about 6 uA).
XMopn gout selp p vss sg13_lv_nmos w=1u l=0.13u ng=1
XMopp gout selpb p vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMonn gout seln n vss sg13_lv_nmos w=1u l=0.13u ng=1
XMonp gout selnb n vdd sg13_lv_pmos w=2u l=0.13u ng=1
XModn gout rst dump vss sg13_lv_nmos w=1u l=0.13u ng=1
XModp gout rstb dump vdd sg13_lv_pmos w=2u l=0.13u ng=1

* DUMP LOAD
* In reset the output goes to a diode of its own and never to vcm. The
* replica's input follows vcm through the ladder, so its current into vcm
* would cancel the conductance of the diode that makes vcm.
Xdump dump dump hr vss gm_neg k=2
Cw_dump dump vss 3f

* SWITCHED-CAPACITOR RESISTOR
* Csc = 0.84 pF at slope 00 gives f Csc Vt/dV = 0.2514 mS at 25 MHz, half an
* LSB above the 0.25 mS unit target, so the search rounds (0.966 + 0.034 units).
XCsc top vss cap_cmim w=22.7u l=22.7u
XCa tra vss cap_cmim w=4.35u l=4.35u
XCb trb vss cap_cmim w=4.55u l=4.55u
XMan tra ena top vss sg13_lv_nmos w=1u l=0.13u ng=1
XMap tra enab top vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMbn trb enb top vss sg13_lv_nmos w=1u l=0.13u ng=1
XMbp trb enbb top vdd sg13_lv_pmos w=2u l=0.13u ng=1
* an unused unit is grounded, so its plate never floats
XMag tra enab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMbg trb enbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference switches sized for 2 ns settling of 0.84 pF
XMrln vtn refl top vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrlp vtn reflb top vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMrhn vtp refh top vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrhp vtp refhb top vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMdpn top dmpp p vss sg13_lv_nmos w=4u l=0.13u ng=2
XMdpp top dmppb p vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMdnn top dmpn n vss sg13_lv_nmos w=4u l=0.13u ng=2
XMdnp top dmpnb n vdd sg13_lv_pmos w=8u l=0.13u ng=4
Cw_top top vss 10f

* HOLD CAPACITORS AND RESET
* 2.5 pF each, about 3 Csc, keeps the sense swing within +/-60 mV.
XChp p vss cap_cmim w=40.5u l=40.5u
XChn n vss cap_cmim w=40.5u l=40.5u
XMrpn p rst vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrpp p rstb vcm vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMrnn n rst vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrnp n rstb vcm vdd sg13_lv_pmos w=8u l=0.13u ng=4
Cw_p p vss 10f
Cw_n n vss 10f
.ends replica
