.subckt gm_neg in out vh vss k=1
.param ngp={max(1,floor(2*k+0.5))} ngn={max(1,floor(k+0.5))}
.param wp={ngp*floor(5.9u*k/ngp/10n+0.5)*10n}
.param wn={ngn*floor(1.48u*k/ngn/10n+0.5)*10n}

* INVERTER
* The cell's rail vh is fed by a current-source header, so the DAC current sets gm.
XP out in vh vh sg13_lv_pmos w={wp} l=0.3u ng={ngp}
XN out in vss vss sg13_lv_nmos w={wn} l=0.3u ng={ngn}

* WIRE ESTIMATE
Cout out vss 2f
.ends
