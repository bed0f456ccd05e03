.subckt rail vbp vh vdd vss units=1
.param ngh={max(1,floor(2*units+0.5))}

* HEADER
* Mirror of the master in idac, 10/0.5 um a unit of current (5 um2). It is not saturated
* at slow_cold near the top code, so idac holds its master at the same drain voltage.
XH vh vbp vdd vdd sg13_lv_pmos w={10u*units} l=0.5u ng={ngh}

* DECOUPLING
* About 52 pF of NMOS gate at the rail voltage, so the rail is a signal ground in band.
XD vss vh vss vss sg13_lv_nmos w=60u l=72u ng=6

.ends
