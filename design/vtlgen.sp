.subckt vtlgen vbp vcm vtl vdd vss

* RAIL
XH vbp vr vdd vss rail units=10

* TEST LEVELS
* vcm +/- 15 mV from matched source and sink currents through a resistor pair centred
* on vcm. Only their difference reaches vcm.
XIS vp vbp vdd vdd sg13_lv_pmos w=0.5u l=1u
XRP vp vcm vss rppd w=0.5u l=11u b=0
XRN vcm vn vss rppd w=0.5u l=11u b=0
XIM vm vbp vdd vdd sg13_lv_pmos w=0.5u l=1u
XMD vm vm vss vss sg13_lv_nmos w=1u l=2u
XMS vn vm vss vss sg13_lv_nmos w=1u l=2u

* STAGE REPLICAS
* Copies of gm_pos first stage, load and trim device (k = 1), driven at vcm + dV and vcm - dV.
XSA vp ta vr vss gm_neg k=2.3
XLA ta ta vr vss gm_neg k=2
XTA ta vtl r vss sg13_lv_nmos w=0.8u l=0.5u
XSB vn tb vr vss gm_neg k=2.3
XLB tb tb vr vss gm_neg k=2
XTB tb vtl r vss sg13_lv_nmos w=0.8u l=0.5u
XR r r vr vss gm_neg k=1
XRD vss r vss vss sg13_lv_nmos w=8u l=2u ng=2

* ERROR AMPLIFIER
* Two pairs with their own tails, summed at d1 and d2, balance at tb - ta = vp - vn.
* A shared tail would compare the two common modes as well, and the replica's output
* centre sits a few mV from vcm.
XT1 s1 vbp vdd vdd sg13_lv_pmos w=2u l=1u
XA1 d1 ta s1 vdd sg13_lv_pmos w=4u l=1u
XB1 d2 tb s1 vdd sg13_lv_pmos w=4u l=1u
XT2 s2 vbp vdd vdd sg13_lv_pmos w=2u l=1u
XA2 d1 vp s2 vdd sg13_lv_pmos w=4u l=1u
XB2 d2 vn s2 vdd sg13_lv_pmos w=4u l=1u
XM1 d1 d1 vss vss sg13_lv_nmos w=2u l=2u
XM2 d2 d1 vss vss sg13_lv_nmos w=2u l=2u

* OUTPUT STAGE
XO vtl d2 vss vss sg13_lv_nmos w=4u l=2u ng=2
XOP vtl vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* WIRE ESTIMATE
Cta ta vss 2f
Ctb tb vss 2f
Cd2 d2 vss 2f
Cv vtl vss 5f
.ends
