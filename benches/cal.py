#!/usr/bin/env python3
"""cal: the whole circuit's calibration with the logic acting, then the replica's Gm at the code it found.

Both runs place the cal_loop level with the same instances in the same order,
so a mismatch sample draws the same devices in each.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import calibration  # noqa: E402
import spice  # noqa: E402

REPLICA_UNITS = 1       # gm_pos units in the replica
UNIT_GM = 0.25e-3       # unit gm that the pole set needs at C = 0.5 pF (typ MIM)
C_REF_TYP = 1.5e-15 * 18.2 ** 2 + 40e-18 * 4 * 18.2   # 18.2 um square MIM at typ

MEASURE = """\
Vvdd vdd 0 {{vdd}}
Vvddd vddd 0 {{vddd}}
Vclk clk 0 0
Vcal cal_en 0 0
Vsettle settle 0 0
Vstrobe strobe 0 0
Vselp sel_p 0 {{vddd}}
Vseln sel_n 0 0
Vchop chop 0 {{vddd}}
{codes}* P and N are held at the local vcm's voltage by copies, as after a reset,
* and the copies never load it.
Emp xloop.p 0 xloop.xrep.vcml 0 1
Emn xloop.n 0 xloop.xrep.vcml 0 1
* reference MIM the size of a cell's 0.5 pF
XCref cref 0 cap_cmim w=18.2u l=18.2u
Vcref cref 0 dc 0 ac 1
.control
op
let i_plus = i(Emp)
let v_plus = v(xloop.xrep.tapp)
echo "i_plus = $&i_plus"
echo "v_plus = $&v_plus"
alter Vselp dc=0
alter Vseln dc={{vddd}}
alter Vchop dc=0
op
let i_minus = i(Emn)
let v_minus = v(xloop.xrep.tapn)
echo "i_minus = $&i_minus"
echo "v_minus = $&v_minus"
alter Vselp dc={{vddd}}
alter Vseln dc=0
alter Vchop dc={{vddd}}
alter Vd5 dc={{vddd}}
alter Vd4 dc=0
alter Vd3 dc=0
alter Vd2 dc=0
alter Vd1 dc=0
alter Vd0 dc=0
op
let i_plus_mid = i(Emp)
echo "i_plus_mid = $&i_plus_mid"
alter Vselp dc=0
alter Vseln dc={{vddd}}
alter Vchop dc=0
op
let i_minus_mid = i(Emn)
echo "i_minus_mid = $&i_minus_mid"
ac lin 1 1meg 1meg
let cref = abs(imag(i(Vcref))) / (2 * pi * 1meg)
echo "cref_farad = $&cref"
.endc
"""


def measure(code):
    """Replica Gm at CODE and at mid-scale, its offset, and the target, at the loop level."""
    loop = calibration.LOOP.format(**calibration.slope_levels("00"))
    f = spice.run("cal_measure", loop + MEASURE.format(codes=calibration.code_sources(code)),
                  expect=("i_plus", "i_minus", "v_plus", "v_minus", "i_plus_mid", "i_minus_mid", "cref_farad"))
    swing = f["v_plus"] - f["v_minus"]
    gm = (f["i_plus"] - f["i_minus"]) / swing
    return {
        "gm": gm,
        "gm_mid": (f["i_plus_mid"] - f["i_minus_mid"]) / swing,
        "offset_mv": 1e3 * (f["i_plus"] + f["i_minus"]) / 2 / gm,
        "target": REPLICA_UNITS * UNIT_GM * f["cref_farad"] / C_REF_TYP,
    }


def main():
    run = {}
    code, cycles = calibration.calibrate(details=run)
    m = measure(code)
    error = m["gm"] / m["target"] - 1
    spice.report({
        "code": code,
        "cycles": cycles,
        "gm_us": m["gm"] * 1e6,
        "target_us": m["target"] * 1e6,
        "signed_err_pct": 100 * error,
        "err_pct": 100 * abs(error),
        "untrimmed_pct": 100 * (m["gm_mid"] / m["target"] - 1),
        "replica_offset_mv": m["offset_mv"],
        "p_last_mv": 1e3 * run["p_last"],
        "n_last_mv": 1e3 * run["n_last"],
        "pn_cm_max_mv": 1e3 * max(abs(run["cm_max"]), abs(run["cm_min"])),
        "p_swing_mv": 1e3 * max(abs(run["p_max"]), abs(run["p_min"])),
        "n_swing_mv": 1e3 * max(abs(run["n_max"]), abs(run["n_min"])),
        "vtl_reset_drift_mv": run["vtl_reset_drift_mv"],
        "loop_wall_s": run["run_wall_s"],
        "loop_cpu_s": run["run_cpu_s"],
    })
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"cal: {error}", file=sys.stderr)
        sys.exit(1)
