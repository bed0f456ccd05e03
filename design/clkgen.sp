.subckt clkgen clk en phi1 phi1n phi2 phi2n vdd vss

* GATED CLOCK
Xgate clkn clk en vdd vss sg13g2_nand2_1
Xgatei clkp clkn vdd vss sg13g2_inv_1

* NON-OVERLAP
* Each NOR takes the other phase after its output stage, so the gap covers
* the buffers. With en low, phi2 stays high and holds Csc on its references.
* The logic changes the replica's steering a flop's delay after the rising
* edge, so phi1 waits two delay cells longer and never dumps with the
* previous cycle's polarity. One cell left 0.2 ns at fast_cold.
Xdly phi2m phi2 vdd vss sg13g2_dlygate4sd3_1
Xdly2 phi2d phi2m vdd vss sg13g2_dlygate4sd3_1
Xnor1 phi1i clkn phi2d vdd vss sg13g2_nor2_1
Xnor2 phi2i clkp phi1 vdd vss sg13g2_nor2_1

* OUTPUT STAGES
Xiphi1 phi1n phi1i vdd vss sg13g2_inv_2
Xbphi1 phi1 phi1n vdd vss sg13g2_inv_4
Xiphi2 phi2n phi2i vdd vss sg13g2_inv_2
Xbphi2 phi2 phi2n vdd vss sg13g2_inv_4

* WIRE ESTIMATES
Cwclkn clkn vss 2f
Cwclkp clkp vss 2f
Cwphi2d phi2d vss 2f
Cwphi2m phi2m vss 2f
Cwphi1 phi1 vss 5f
Cwphi1n phi1n vss 5f
Cwphi2 phi2 vss 5f
Cwphi2n phi2n vss 5f
.ends clkgen
