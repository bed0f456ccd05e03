header mismatch: 40 pairs of a six-unit rail header against an eight-unit master
.options method=gear reltol=1e-4

* SUPPLY
VDD vdd 0 {vdd}

* PAIRS
* Each master carries eight units of 8.4 uA and each header sits at a typical rail voltage.
IM0 g0 0 67.2u
XM0 g0 g0 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail0 g0 h0 vdd 0 rail units=6
VH0 h0 0 {vdd-0.323}
IM1 g1 0 67.2u
XM1 g1 g1 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail1 g1 h1 vdd 0 rail units=6
VH1 h1 0 {vdd-0.323}
IM2 g2 0 67.2u
XM2 g2 g2 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail2 g2 h2 vdd 0 rail units=6
VH2 h2 0 {vdd-0.323}
IM3 g3 0 67.2u
XM3 g3 g3 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail3 g3 h3 vdd 0 rail units=6
VH3 h3 0 {vdd-0.323}
IM4 g4 0 67.2u
XM4 g4 g4 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail4 g4 h4 vdd 0 rail units=6
VH4 h4 0 {vdd-0.323}
IM5 g5 0 67.2u
XM5 g5 g5 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail5 g5 h5 vdd 0 rail units=6
VH5 h5 0 {vdd-0.323}
IM6 g6 0 67.2u
XM6 g6 g6 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail6 g6 h6 vdd 0 rail units=6
VH6 h6 0 {vdd-0.323}
IM7 g7 0 67.2u
XM7 g7 g7 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail7 g7 h7 vdd 0 rail units=6
VH7 h7 0 {vdd-0.323}
IM8 g8 0 67.2u
XM8 g8 g8 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail8 g8 h8 vdd 0 rail units=6
VH8 h8 0 {vdd-0.323}
IM9 g9 0 67.2u
XM9 g9 g9 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail9 g9 h9 vdd 0 rail units=6
VH9 h9 0 {vdd-0.323}
IM10 g10 0 67.2u
XM10 g10 g10 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail10 g10 h10 vdd 0 rail units=6
VH10 h10 0 {vdd-0.323}
IM11 g11 0 67.2u
XM11 g11 g11 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail11 g11 h11 vdd 0 rail units=6
VH11 h11 0 {vdd-0.323}
IM12 g12 0 67.2u
XM12 g12 g12 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail12 g12 h12 vdd 0 rail units=6
VH12 h12 0 {vdd-0.323}
IM13 g13 0 67.2u
XM13 g13 g13 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail13 g13 h13 vdd 0 rail units=6
VH13 h13 0 {vdd-0.323}
IM14 g14 0 67.2u
XM14 g14 g14 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail14 g14 h14 vdd 0 rail units=6
VH14 h14 0 {vdd-0.323}
IM15 g15 0 67.2u
XM15 g15 g15 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail15 g15 h15 vdd 0 rail units=6
VH15 h15 0 {vdd-0.323}
IM16 g16 0 67.2u
XM16 g16 g16 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail16 g16 h16 vdd 0 rail units=6
VH16 h16 0 {vdd-0.323}
IM17 g17 0 67.2u
XM17 g17 g17 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail17 g17 h17 vdd 0 rail units=6
VH17 h17 0 {vdd-0.323}
IM18 g18 0 67.2u
XM18 g18 g18 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail18 g18 h18 vdd 0 rail units=6
VH18 h18 0 {vdd-0.323}
IM19 g19 0 67.2u
XM19 g19 g19 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail19 g19 h19 vdd 0 rail units=6
VH19 h19 0 {vdd-0.323}
IM20 g20 0 67.2u
XM20 g20 g20 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail20 g20 h20 vdd 0 rail units=6
VH20 h20 0 {vdd-0.323}
IM21 g21 0 67.2u
XM21 g21 g21 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail21 g21 h21 vdd 0 rail units=6
VH21 h21 0 {vdd-0.323}
IM22 g22 0 67.2u
XM22 g22 g22 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail22 g22 h22 vdd 0 rail units=6
VH22 h22 0 {vdd-0.323}
IM23 g23 0 67.2u
XM23 g23 g23 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail23 g23 h23 vdd 0 rail units=6
VH23 h23 0 {vdd-0.323}
IM24 g24 0 67.2u
XM24 g24 g24 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail24 g24 h24 vdd 0 rail units=6
VH24 h24 0 {vdd-0.323}
IM25 g25 0 67.2u
XM25 g25 g25 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail25 g25 h25 vdd 0 rail units=6
VH25 h25 0 {vdd-0.323}
IM26 g26 0 67.2u
XM26 g26 g26 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail26 g26 h26 vdd 0 rail units=6
VH26 h26 0 {vdd-0.323}
IM27 g27 0 67.2u
XM27 g27 g27 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail27 g27 h27 vdd 0 rail units=6
VH27 h27 0 {vdd-0.323}
IM28 g28 0 67.2u
XM28 g28 g28 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail28 g28 h28 vdd 0 rail units=6
VH28 h28 0 {vdd-0.323}
IM29 g29 0 67.2u
XM29 g29 g29 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail29 g29 h29 vdd 0 rail units=6
VH29 h29 0 {vdd-0.323}
IM30 g30 0 67.2u
XM30 g30 g30 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail30 g30 h30 vdd 0 rail units=6
VH30 h30 0 {vdd-0.323}
IM31 g31 0 67.2u
XM31 g31 g31 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail31 g31 h31 vdd 0 rail units=6
VH31 h31 0 {vdd-0.323}
IM32 g32 0 67.2u
XM32 g32 g32 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail32 g32 h32 vdd 0 rail units=6
VH32 h32 0 {vdd-0.323}
IM33 g33 0 67.2u
XM33 g33 g33 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail33 g33 h33 vdd 0 rail units=6
VH33 h33 0 {vdd-0.323}
IM34 g34 0 67.2u
XM34 g34 g34 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail34 g34 h34 vdd 0 rail units=6
VH34 h34 0 {vdd-0.323}
IM35 g35 0 67.2u
XM35 g35 g35 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail35 g35 h35 vdd 0 rail units=6
VH35 h35 0 {vdd-0.323}
IM36 g36 0 67.2u
XM36 g36 g36 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail36 g36 h36 vdd 0 rail units=6
VH36 h36 0 {vdd-0.323}
IM37 g37 0 67.2u
XM37 g37 g37 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail37 g37 h37 vdd 0 rail units=6
VH37 h37 0 {vdd-0.323}
IM38 g38 0 67.2u
XM38 g38 g38 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail38 g38 h38 vdd 0 rail units=6
VH38 h38 0 {vdd-0.323}
IM39 g39 0 67.2u
XM39 g39 g39 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
Xrail39 g39 h39 vdd 0 rail units=6
VH39 h39 0 {vdd-0.323}

.control
op
let ratio = vector(40)
let ratio[0] = i(VH0)/50.4e-6
let ratio[1] = i(VH1)/50.4e-6
let ratio[2] = i(VH2)/50.4e-6
let ratio[3] = i(VH3)/50.4e-6
let ratio[4] = i(VH4)/50.4e-6
let ratio[5] = i(VH5)/50.4e-6
let ratio[6] = i(VH6)/50.4e-6
let ratio[7] = i(VH7)/50.4e-6
let ratio[8] = i(VH8)/50.4e-6
let ratio[9] = i(VH9)/50.4e-6
let ratio[10] = i(VH10)/50.4e-6
let ratio[11] = i(VH11)/50.4e-6
let ratio[12] = i(VH12)/50.4e-6
let ratio[13] = i(VH13)/50.4e-6
let ratio[14] = i(VH14)/50.4e-6
let ratio[15] = i(VH15)/50.4e-6
let ratio[16] = i(VH16)/50.4e-6
let ratio[17] = i(VH17)/50.4e-6
let ratio[18] = i(VH18)/50.4e-6
let ratio[19] = i(VH19)/50.4e-6
let ratio[20] = i(VH20)/50.4e-6
let ratio[21] = i(VH21)/50.4e-6
let ratio[22] = i(VH22)/50.4e-6
let ratio[23] = i(VH23)/50.4e-6
let ratio[24] = i(VH24)/50.4e-6
let ratio[25] = i(VH25)/50.4e-6
let ratio[26] = i(VH26)/50.4e-6
let ratio[27] = i(VH27)/50.4e-6
let ratio[28] = i(VH28)/50.4e-6
let ratio[29] = i(VH29)/50.4e-6
let ratio[30] = i(VH30)/50.4e-6
let ratio[31] = i(VH31)/50.4e-6
let ratio[32] = i(VH32)/50.4e-6
let ratio[33] = i(VH33)/50.4e-6
let ratio[34] = i(VH34)/50.4e-6
let ratio[35] = i(VH35)/50.4e-6
let ratio[36] = i(VH36)/50.4e-6
let ratio[37] = i(VH37)/50.4e-6
let ratio[38] = i(VH38)/50.4e-6
let ratio[39] = i(VH39)/50.4e-6
let avg = mean(ratio)
let dev = ratio - avg
let sigma_pct = 100*sqrt(mean(dev*dev))/avg
echo "ratio_mean = $&avg"
echo "sigma_pct = $&sigma_pct"
.endc
.end
