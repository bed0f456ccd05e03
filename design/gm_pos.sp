.subckt gm_pos in out vh vtl vss k=1
.param ntrim={max(1,floor(2*k+0.5))}
.param wtrim={ntrim*floor(5.4u*k/ntrim/10n+0.5)*10n}
.param nlead={max(1,floor(k+0.5))}
.param wlead={nlead*floor(3.27u*k/nlead/10n+0.5)*10n}

* FIRST STAGE AND LOAD
* Both are gm_neg units at the same current density, so the stage gain is the size
* ratio 1.2 less the output conductances, and the trim takes off the rest.
XS1 in t vh vss gm_neg k={2.4*k}  ; 1.2 times the load, gain above one at every corner
XL t t vh vss gm_neg k={2*k}  ; twice the output stage, so stage 2 is a small part of Ct

* GAIN TRIM
* The triode device returns to r, a diode copy of the trip point on the same rail, so it
* carries almost no DC current. r has no decoupling, so the gain is the same from DC
* through the band and equals what the replica in vtlgen measures.
XT t vtl r vss sg13_lv_nmos w={wtrim} l=0.5u ng={ntrim}  ; keeps vtl within 0.55 to 0.9 V over corners
XR r r vh vss gm_neg k={k}  ; copy resistance in series with the trim, kept below it

* SECOND STAGE
XS2 t out vh vss gm_neg k={k}

* LEAD
* Gate capacitance from in to out, two devices in series through m, which is held at the
* rail through a resistor. Both lag and lead scale as MOS capacitance over gm, but the
* lead is a pure capacitance and the lag a pole near 2 GHz, so the two only cancel at
* one gm scale (see the bench note).
XC1 in m in vss sg13_lv_nmos w={wlead} l=1u ng={nlead}  ; lead set for zero phase at typ
XC2 out m out vss sg13_lv_nmos w={wlead} l=1u ng={nlead}
XRM m vh vss rppd w=0.5u l=100u b=0  ; corner of m far below the band

.ends
