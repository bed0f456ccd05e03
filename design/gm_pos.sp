.subckt gm_pos in out vh vtl vss k=1
.param ntrim={max(1,floor(2*k+0.5))}
.param wtrim={ntrim*floor(5.4u*k/ntrim/10n+0.5)*10n}
.param nlead={max(1,floor(k+0.5))}
.param wlead={nlead*floor(5.2u*k/nlead/10n+0.5)*10n}

* FIRST STAGE AND LOAD
* Both are gm_neg units at the same current density, so the stage gain is the size
* ratio 1.2 less the output conductances.
XS1 in t vh vss gm_neg k={2.4*k}
XL t t vh vss gm_neg k={2*k}  ; twice the output stage, halves the pole time at t

* GAIN TRIM
* The triode device returns to r, a diode copy of the trip point on the same rail, so it
* carries no DC current. r is left without decoupling, so the gain is the same from DC
* through the band and equals what the replica in vtlgen measures.
XT t vtl r vss sg13_lv_nmos w={wtrim} l=0.5u ng={ntrim}
XR r r vh vss gm_neg k={k}

* SECOND STAGE
XS2 t out vh vss gm_neg k={k}

* LEAD
* Gate capacitance from in to out in series through m, which sits at the rail through a
* resistor. The lag at t is Ct/gm1 once the loop sets the stage gain, so both scale with
* the MOS gate capacitance.
XC1 in m in vss sg13_lv_nmos w={wlead} l=1u ng={nlead}
XC2 out m out vss sg13_lv_nmos w={wlead} l=1u ng={nlead}
XRM m vh vss rppd w=0.5u l=100u b=0

* WIRE ESTIMATE
Ct t vss 3f
Cm m vss 1f
Cr r vss 1f
.ends
