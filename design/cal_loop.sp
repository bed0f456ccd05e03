* cal_loop: bias, DAC, references and the calibration replica loop of the core
.subckt cal_loop vdd vddd vss clk slope1 slope0 cal_en settle sel_p sel_n chop strobe d5 d4 d3 d2 d1 d0 cmp_out vbp vtl vcm

* LOGIC INTERFACE
Xbd5 d5b d5 vddd vss sg13g2_buf_1
Xbd4 d4b d4 vddd vss sg13g2_buf_1
Xbd3 d3b d3 vddd vss sg13g2_buf_1
Xbd2 d2b d2 vddd vss sg13g2_buf_1
Xbd1 d1b d1 vddd vss sg13g2_buf_1
Xbd0 d0b d0 vddd vss sg13g2_buf_1
Xben enb cal_en vddd vss sg13g2_buf_1
Xbset settleb settle vddd vss sg13g2_buf_2
Xbselp selpb sel_p vddd vss sg13g2_buf_2
Xbseln selnb sel_n vddd vss sg13g2_buf_2
Xbchop chopb chop vddd vss sg13g2_buf_2
* The comparator fires about 1 ns after the steering opens, so the steering's own charge
* on P or N has settled when it decides.
Xdstr1 strobem strobe vddd vss sg13g2_dlygate4sd3_1
Xdstr2 strobed strobem vddd vss sg13g2_dlygate4sd3_1
Xbstr strobeb strobed vddd vss sg13g2_buf_2
Xbcmp cmp_out cmpp vddd vss sg13g2_buf_2

* BIAS AND DAC
Xbias iref vdd vss bias
Xdac iref d5b d4b d3b d2b d1b d0b vbp vtl vcm vdd vss idac

* REFERENCES AND REPLICA LOOP
Xref vcm vtp vtn vdd vss vref
Xseq clk enb phi1 phi1n phi2 phi2n vdd vss clkgen
Xrep vbp vtl vtp vtn phi1 phi1n phi2 phi2n settleb selpb selnb chopb slope1 slope0 p n vdd vss replica
Xcmp p n strobeb cmpp cmpn vdd vss strongarm

* WIRE ESTIMATES
Cwset settleb vss 5f
Cwselp selpb vss 5f
Cwseln selnb vss 5f
Cwchop chopb vss 5f
Cwstr strobeb vss 5f
.ends cal_loop
