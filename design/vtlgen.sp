.subckt vtlgen vbp vcm vtl vdd vss

* RAIL
* A header of its own with a small decoupling capacitor, so the test stages follow a code
* step within the settle cycle, as the replica does. On a rail with the cells' 52 pF they
* showed almost none of a 16 LSB step 40 ns after it.
XH vr vbp vdd vdd sg13_lv_pmos w=108u l=0.5u ng=22  ; 10.8 rail units, the stages below at the cells' current density
XDH vss vr vss vss sg13_lv_nmos w=20u l=10u ng=2  ; about 2.5 pF

* TEST LEVELS
* vcm +/- 15 mV from matched source and sink currents through a resistor pair centred
* on vcm. Only their difference reaches vcm.
XIS vp vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u  ; a quarter of a rail unit
XRP vp vcm vss rppd w=0.5u l=11u b=0  ; 15 mV at typ, 12 to 30 mV over corners
XRN vcm vn vss rppd w=0.5u l=11u b=0
XIM vm vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u
XMD vm vm vss vss sg13_lv_nmos w=1u l=2u  ; sink mirror, long for a small residue into vcm
XMS vn vm vss vss sg13_lv_nmos w=1u l=2u

* STAGE REPLICAS
* Copies of gm_pos first stage, load, trim device and trip-point copy (k = 1), driven at
* vcm + dV and vcm - dV. Each trim device keeps its own copy, as in gm_pos, because the
* copy's resistance sits in series with the trim and sets its strength.
XSA vp ta vr vss gm_neg k=2.4
XLA ta ta vr vss gm_neg k=2
XTA ta vtl ra vss sg13_lv_nmos w=5.4u l=0.5u ng=2  ; same as gm_pos at k = 1
XRA ra ra vr vss gm_neg k=1
XSB vn tb vr vss gm_neg k=2.4
XLB tb tb vr vss gm_neg k=2
XTB tb vtl rb vss sg13_lv_nmos w=5.4u l=0.5u ng=2
XRB rb rb vr vss gm_neg k=1

* AMPLIFIER BIAS
* The amplifier's current comes from vbp through a low-pass of about 0.3 us, so a code step
* does not move the amplifier's bias, and with it its offset, inside the cycle. A wide diode
* sets the tails' gate, so the tails stay saturated at 1.14 V with the inputs at 0.47 V.
* Tails in triode would split their current by common mode.
XRB vbp vbpf vss rppd w=0.5u l=100u b=0
XCB vdd vbpf vdd vdd sg13_lv_pmos w=20u l=20u ng=2  ; gate capacitance to vdd
XBP bn vbpf vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2  ; one rail unit
XBN bn bn vss vss sg13_lv_nmos w=2u l=2u
XBM tg bn vss vss sg13_lv_nmos w=2u l=2u
XTD tg tg vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4  ; weak inversion, low saturation voltage

* ERROR AMPLIFIER
* Two pairs with their own tails, summed at d1 and d2, balance at tb - ta = vp - vn.
* A shared tail would compare the two common modes as well, and the replica's output
* centre sits a few mV from vcm. The second tail is 0.5 % wider because the replica's
* gain over +/- dV reads about that much above the small-signal gain of gm_pos.
XT1 s1 tg vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4  ; one unit
XA1 d1 ta s1 s1 sg13_lv_pmos w=64u l=1u ng=8  ; weak inversion, bulk on source for headroom
XB1 d2 tb s1 s1 sg13_lv_pmos w=64u l=1u ng=8
XT2 s2 tg vdd vdd sg13_lv_pmos w=32.16u l=0.5u ng=4
XA2 d1 vp s2 s2 sg13_lv_pmos w=64u l=1u ng=8
XB2 d2 vn s2 s2 sg13_lv_pmos w=64u l=1u ng=8
XM1 d1 d1 vss vss sg13_lv_nmos w=16u l=4u ng=2
XM2 d2 d1 vss vss sg13_lv_nmos w=16u l=4u ng=2

* OUTPUT STAGE
* A second pair on d1 and d2 with a PMOS mirror, so the first stage needs no offset to
* hold vtl anywhere in its range. XO1 and XO only have to match each other. The NMOS side
* is cascoded from cb, two diode drops, for DC gain without a slower vtl node.
XCP cb vbpf vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
XCD1 cb cb cm vss sg13_lv_nmos w=4u l=1u
XCD2 cm cm vss vss sg13_lv_nmos w=4u l=1u
XO1 po d1 vss vss sg13_lv_nmos w=8u l=2u  ; about one unit at d1
XOC1 pd cb po vss sg13_lv_nmos w=16u l=0.5u ng=2
XP1 pd pd vdd vdd sg13_lv_pmos w=32u l=4u ng=4  ; saturated to vtl of 0.95 V at 1.14 V
XO vo d2 vss vss sg13_lv_nmos w=8u l=2u
XOC vtl cb vo vss sg13_lv_nmos w=16u l=0.5u ng=2
XOP vtl pd vdd vdd sg13_lv_pmos w=32u l=4u ng=4

* COMPENSATION
* Miller capacitor with a nulling resistor across the output stage.
XCC d2 cz cap_cmim w=4u l=4u  ; 57 deg at slow_cold
XRZ cz vtl vss rppd w=0.5u l=8u b=0

* WIRE ESTIMATE
Cta ta vss 6f
Ctb tb vss 6f
Cra ra vss 3f
Crb rb vss 3f
Cd2 d2 vss 2f
Cv vtl vss 5f
.ends
