.subckt gm_neg in out vh vss k=1
.param ngp={max(1,floor(2*k+0.5))} ngn={max(1,floor(k+0.5))}
.param wp={ngp*floor(3.8u*k/ngp/10n+0.5)*10n}
.param wn={ngn*floor(1.9u*k/ngn/10n+0.5)*10n}

* INVERTER
* Moderate inversion: a unit gives 0.25 mS near 7.6 uA and still fits 1.14 V with its header.
* The PMOS holds most of the gate area, so it is drawn at the minimum length, which halves the
* unit's input capacitance against 0.25 um at the same rail voltage. The NMOS stays at 0.25 um,
* which keeps the trip point near 0.41 V and the output conductance near 14 uS a unit.
XP out in vh vh sg13_lv_pmos w={wp} l=0.13u ng={ngp}  ; widths set the rail, 1.03 V at slow_cold and the top code
XN out in vss vss sg13_lv_nmos w={wn} l=0.25u ng={ngn}

.ends
