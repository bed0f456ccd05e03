.subckt gm_pos in out vh vtl vss k=1

* FIRST STAGE
XS1 in t vh vss gm_neg k={2*k}

* LOAD
* A diode-connected inverter of the same size makes the stage gain a device ratio.
XL t t vh vss gm_neg k={2*k}

* SECOND STAGE
XS2 t out vh vss gm_neg k={k}

* WIRE ESTIMATE
Ct t vss 3f
.ends
