.subckt gm_neg in out vh vss k=1
.param ngp={max(1,floor(2*k+0.5))} ngn={max(1,floor(k+0.5))}
.param wp={ngp*floor(6u*k/ngp/10n+0.5)*10n}
.param wn={ngn*floor(1.5u*k/ngn/10n+0.5)*10n}

* INVERTER
* Moderate inversion: a unit gives 0.25 mS near 8 uA and still fits 1.14 V with its header.
* L = 0.25 um is the compromise between gate capacitance and output conductance.
XP out in vh vh sg13_lv_pmos w={wp} l=0.25u ng={ngp}
XN out in vss vss sg13_lv_nmos w={wn} l=0.25u ng={ngn}

.ends
