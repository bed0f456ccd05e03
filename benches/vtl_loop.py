#!/usr/bin/env python3
"""vtl_loop: loop gain of the VTL gain loop with the filter's low-pass and every trim gate as load.

The loop is opened inside a copy of vtlgen, where the replica trim gates move to their own
node vtlr. vtlr is held at the amplifier output by a large inductor and driven in AC through a
large capacitor, and two devices the size of the replica trim devices stay on vtl in their place.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402


def open_loop_copy(netlist):
    text = netlist.read_text()
    match = re.search(r"^\.subckt vtlgen vbp vcm vtl vdd vss\s*$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError(f"{netlist}: no vtlgen subcircuit")
    body = match.group(1)
    trims = re.findall(r"^(X\S+) (t\w+) vtl (r\w*) vss (.*)$", body, re.M)
    if len(trims) != 2:
        raise spice.SimulationError(f"{netlist}: expected two replica trim devices, found {len(trims)}")
    for name, drain, source, rest in trims:
        body = body.replace(f"{name} {drain} vtl {source} vss {rest}",
                            f"{name} {drain} vtlr {source} vss {rest}\n{name}D {source} vtl {source} vss {rest}")
    return f".subckt vtlgen_open vbp vcm vtl vtlr vdd vss{body}.ends\n"


BODY = """\
.options method=gear reltol=1e-4
.param iunit=9u ctyp=3.758
.csparam ctyp={{ctyp}}
{subckt}
VDD vdd 0 {{vdd}}
IB vbp 0 {{iunit}}
XB vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2  ; one rail unit of header, so a rail unit carries iunit
XHC vbp hc vdd 0 rail units=16
XC vcm vcm hc 0 gm_neg k=16

XG vbp vcm vtl vtlr vdd 0 vtlgen_open
LB vtl vtlr 1e9
CI inj vtlr 1
VI inj 0 dc 0 ac 1

* UNIT GM PROBE
* A gm_neg of k = 4 on its own rail and the MIM reference set the calibrated unit current.
VCM cm 0 dc 0 ac 1
XCM cm 0 cap_cmim w=50u l=50u
XHQ vbp hq vdd 0 rail units=4
EPIN psrc 0 vcm 0 1
VPIN psrc pin dc 0 ac 1
EPOUT posrc 0 vcm 0 1
VNEG pout posrc dc 0 ac 0
XQ pin pout hq 0 gm_neg k=4

* LOAD
* The calibration replica reads vtl directly, the four cells through the filter's low-pass.
XRF vtl vtlf 0 rppd w=0.5u l=40u b=0
XCF vtlf 0 cap_cmim w=50u l=50u
XH8 vbp h8 vdd 0 rail units={{7.4*8}}
XP8 vcm o8 h8 vtl 0 gm_pos k=8
XN8 o8 o8 h8 0 gm_neg k=8
{cells}
.save v(vtl) v(vtlr) v(vtlf) v(pin) i(VNEG) i(VCM)
.control
* UNIT CURRENT
* A few Newton steps on the unit current, with gm taken as I^0.7 in moderate inversion.
ac lin 1 1e7 1e7
let mim = -1e12*imag(i(VCM))/(2*pi*1e7)
set mimplot = $curplot
setplot const
let iu = 9e-6
let step = 0
let target = 0.2354e-3*4*{{$mimplot}}.mim/ctyp
while step < 5
  alter IB dc = $&iu
  ac lin 1 1e7 1e7
  let gmn_now = real(-i(VNEG)/v(pin))
  set gmplot = $curplot
  setplot const
  let iu = iu*(target/{{$gmplot}}.gmn_now)^1.43
  let step = step + 1
end
alter IB dc = $&iu
let iunit_ua = 1e6*iu
echo "iunit_ua = $&iunit_ua"

op
let vtl_v = v(vtl)
echo "vtl_v = $&vtl_v"
ac dec 40 1e4 2e9
let loop = -v(vtl)/v(vtlr)
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac dc_gain_db find mag at=1e4
meas ac ugf when mag=0 fall=1
meas ac ph_ugf find ph when mag=0 fall=1
let pm_deg = 180 + ph_ugf
let ugf_mhz = 1e-6*ugf
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
"""

CELL = """\
XH{k} vbp h{k} vdd 0 rail units={units}
XP{k} vcm o{k} h{k} vtlf 0 gm_pos k={k}
XN{k} o{k} o{k} h{k} 0 gm_neg k={k}
"""


def main():
    netlist = pathlib.Path(spice.setting("SIGNOFF_NETLIST"))
    cells = "".join(CELL.format(k=k, units=7.4 * k) for k in (3, 5, 7, 9))
    body = BODY.format(subckt=open_loop_copy(netlist), cells=cells)
    figures = spice.run("vtl_loop", body, expect=("pm_deg", "ugf_mhz", "dc_gain_db"),
                        title="VTL gain loop opened at the replica trim gates")
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
