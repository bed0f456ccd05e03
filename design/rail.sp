.subckt rail vbp vh vdd vss units=1
.param ngh={max(1,floor(units/4+0.5))}

* HEADER
* Current-source header, a mirror of the DAC's output device.
XH vh vbp vdd vdd sg13_lv_pmos w={2u*units} l=1u ng={ngh}

* DECOUPLING
* MOS gate capacitance keeps the rail a signal ground in band.
XD vss vh vss vss sg13_lv_nmos w=60u l=70u ng=6
.ends
