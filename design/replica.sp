* replica: calibration replica, gm_pos chopped against a switched-capacitor resistor
.subckt replica vbp vtl vtp vtn phi1 phi1n phi2 phi2n settle selp seln chop slope1 slope0 p n vdd vss

* SLOPE DECODE
* Static, so these cells never switch during a calibration. Unit A is in
* except at 01, unit B only at 10.
Xis1 slope1b slope1 vdd vss sg13g2_inv_1
Xis0 slope0b slope0 vdd vss sg13g2_inv_1
Xena ena slope1b slope0 vdd vss sg13g2_nand2_1
Xenab enab ena vdd vss sg13g2_inv_1
Xenbb enbb slope1 slope0b vdd vss sg13g2_nand2_1
Xenb enb enbb vdd vss sg13g2_inv_1

* INPUT LADDER
* vtp and vtn lie VDD/8 above and below vcm. With 5 and 1 units on either
* side, dV = VDD/48, a ratio of the SC voltage VDD/4. The centre is the local
* vcm, so the chop follows the replica's own trip point. Both halves carry
* the same current when the local vcm equals vcm, and their sum of drops is
* exact for any difference between the two.
XRt1 vtp t1 vss rppd w=0.5u l=8u b=0
XRt2 t1 t2 vss rppd w=0.5u l=8u b=0
XRt3 t2 t3 vss rppd w=0.5u l=8u b=0
XRt4 t3 t4 vss rppd w=0.5u l=8u b=0
XRt5 t4 tapp vss rppd w=0.5u l=8u b=0
XRm1 tapp vcml vss rppd w=0.5u l=8u b=0
XRm2 vcml tapn vss rppd w=0.5u l=8u b=0
XRb1 tapn b1 vss rppd w=0.5u l=8u b=0
XRb2 b1 b2 vss rppd w=0.5u l=8u b=0
XRb3 b2 b3 vss rppd w=0.5u l=8u b=0
XRb4 b3 b4 vss rppd w=0.5u l=8u b=0
XRb5 b4 vtn vss rppd w=0.5u l=8u b=0

* CHOPPED INPUT
* chop and seln are complements from the logic, so no local inverter switches.
XMinpn tapp chop gin vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMinpp tapp seln gin vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMinnn tapn seln gin vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMinnp tapn chop gin vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_gin gin vss 3f

* REPLICA RAIL
* A header of its own with a small decoupling capacitor, so the rail settles
* within the settle cycle after a code step. The local vcm diode and the
* ladder centre ride on it, so the trip points move with it.
XH hr vbp vdd vdd sg13_lv_pmos w=158u l=0.5u ng=32      $ 15.8 rail units: two gm_pos 12.8, dump 2, vcm 1
XDH vss hr vss vss sg13_lv_nmos w=20u l=10u ng=2        $ about 2.5 pF
Cw_hr hr vss 10f

* LOCAL VCM
XDV vcml vcml hr vss gm_neg k=1
Cw_vcml vcml vss 5f

* REPLICA TRANSCONDUCTOR
Xgm gin gout hr vtl vss gm_pos k=1
Cw_gout gout vss 7f

* COMPLEMENT
* A second gm_pos takes the other tap in every phase, so the current that the
* two draw from hr does not change with the chop. Without it hr stepped by 7
* to 19 mV between the P and N phases over mismatch samples, the ladder
* centre followed, and the replica's swing shrank by 4 to 11 %. The
* operating-point Gm divides by that swing and the SC packets do not, so the
* worst samples settled 6 % above and below the target. The load diode sits
* on a header of its own, so the load's current does not reach hr either.
XMcpn tapn chop gic vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcpp tapn seln gic vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMcnn tapp seln gic vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcnp tapp chop gic vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_gic gic vss 3f
Xgmc gic goutc hr vtl vss gm_pos k=1
XHc hc vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4       $ 2 rail units for the load
Xloadc goutc goutc hc vss gm_neg k=2
Cw_goutc goutc vss 7f

* OUTPUT STEERING
* Every node here sits near vcm, so NMOS switches suffice.
XMop gout selp p vss sg13_lv_nmos w=4u l=0.13u ng=2
XMon gout seln n vss sg13_lv_nmos w=4u l=0.13u ng=2
XMod gout settle dump vss sg13_lv_nmos w=2u l=0.13u ng=1

* DUMP LOAD
* In the settle cycle the output goes to a diode of its own and never to
* vcm, so it stays near its trip point and loads no reference.
Xdump dump dump hr vss gm_neg k=2
Cw_dump dump vss 5f

* SWITCHED-CAPACITOR RESISTOR
* Csc is charged between vtp and vtn in phi2. In phi1 of a P cycle its top
* goes to vtn and its bottom to P, which takes 1.5 Csc VDD/4 from P. In an N
* cycle the plates are swapped, top to N and bottom to vtp, which gives N as
* much. Both packets move P and N towards vcm alike, and each plate's
* parasitic adds VDD/8 of charge in the packet's own direction.
* f 1.5 Csc (VDD/4)/dV = 18 f Csc only for a hold node at a fixed level. The
* dump is Csc in series with the 2.5 pF hold capacitor, and during phi1 Csc
* takes its share of the replica's current, which the next phi2 erases. Both
* are MIM ratios, and together they put the balance about 8 % below 18 f Csc
* (loop deck with an ideal transconductor). The replica delivers about 7 %
* more charge in a trial than its operating-point Gm times dV gives. Csc and
* the slope units are 23 % larger than 18 f Csc = 0.2515 mS asks, which puts
* the balance at typ between codes 31 and 32 with the previous unit, just below
* the 0.25 mS target (the whole circuit finds code 33 at typ with the present
* unit, +1.0 %, doc/calibration_notes.rst).
XCsc top bot cap_cmim w=20.93u l=20.93u
XCa ta ba cap_cmim w=3.88u l=3.88u
XCb tb bb cap_cmim w=4.06u l=4.06u

* slope units, grounded on both plates when out
XMatn ta ena top vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMatp ta enab top vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMabn ba ena bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMabp ba enab bot vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMatg ta enab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMabg ba enab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMbtn tb enb top vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMbtp tb enbb top vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbbn bb enb bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMbbp bb enbb bot vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbtg tb enbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMbbg bb enbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* charge
XMctn vtp phi2 top vss sg13_lv_nmos w=6u l=0.13u ng=3
XMctp vtp phi2n top vdd sg13_lv_pmos w=12u l=0.13u ng=6
XMcb vtn phi2 bot vss sg13_lv_nmos w=4u l=0.13u ng=2

* dump, phi1 in series with the polarity
* Switches are wide, and those that pass N or vtp are transmission gates,
* because at slow_cold a level near 0.5 V leaves either device only about
* 0.1 V of overdrive, and a 20 ns phi1 must settle Csc in series with a hold
* capacitor to 0.1 %.
XMdt top phi1 xt vss sg13_lv_nmos w=6u l=0.13u ng=3
XMdtq top phi1n xt vdd sg13_lv_pmos w=12u l=0.13u ng=6
XMdtp xt selp vtn vss sg13_lv_nmos w=6u l=0.13u ng=3
XMdtn xt seln n vss sg13_lv_nmos w=6u l=0.13u ng=3
XMdtnq xt chop n vdd sg13_lv_pmos w=12u l=0.13u ng=6
XMdbn bot phi1 xb vss sg13_lv_nmos w=6u l=0.13u ng=3
XMdbp bot phi1n xb vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMdbpp xb selp p vss sg13_lv_nmos w=6u l=0.13u ng=3
XMdbnn xb seln vtp vss sg13_lv_nmos w=6u l=0.13u ng=3
XMdbnp xb chop vtp vdd sg13_lv_pmos w=16u l=0.13u ng=8
Cw_top top vss 8f
Cw_bot bot vss 8f
Cw_xt xt vss 2f
Cw_xb xb vss 2f

* HOLD CAPACITORS AND RESET
* 2.5 pF each, 4.5 Csc. P and N are reset to the dump diode, the output's own rest level,
* so the reset charge never reaches vcm, vref or the input ladder's centre, and shorted to
* each other through a wide gate so that their difference falls to 0.1 % of the last
* trial's within phi2 at slow_cold.
XChp p vss cap_cmim w=40.5u l=40.5u
XChn n vss cap_cmim w=40.5u l=40.5u
XMrp p rs dump vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrn n rs dump vss sg13_lv_nmos w=4u l=0.13u ng=2
XMs p rs n vss sg13_lv_nmos w=16u l=0.13u ng=8
XMsq p rsn n vdd sg13_lv_pmos w=32u l=0.13u ng=16
Cw_p p vss 10f
Cw_n n vss 10f

* RESET GATE
* Every switch on P and N but the steering opens and closes on rs, which is high only in
* phi2 of the settle cycle, so nothing but the steering moves P or N near the strobe, and
* the short's charge goes to both sides alike. settle is delayed first, because phi2 of
* the last integration cycle falls only about 0.4 ns after the clock edge that raises it.
Xsd1 settlem settle vdd vss sg13g2_dlygate4sd3_1
Xsd2 settled settlem vdd vss sg13g2_dlygate4sd3_1
Xrsn rsn settled phi2 vdd vss sg13g2_nand2_1
Xrs rs rsn vdd vss sg13g2_inv_1
.ends replica
