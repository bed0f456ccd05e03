#!/usr/bin/env python3
"""env: calibration, AC group delay at 0.4 GHz, then a 0.4 GHz tone under a 100 ns triangle."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import calibration  # noqa: E402
import filt  # noqa: E402
import spice  # noqa: E402
from analysis import envelope, groupdelay, wrdata  # noqa: E402

CARRIER = 0.4e9
CENTRE = 60e-9
# Trapezoidal steps of at most 20 ps over the burst: gear at 100 ps made every capacitor look
# about 2 % larger and moved the envelope peak by hundreds of picoseconds. --at step_scale=0.5
# halves the step for the check in doc/bench_times.rst.
MAX_STEP = 20e-12 * float(os.environ.get("SIGNOFF_STEP_SCALE", "1"))

TONE = """\
Vtri tri 0 pwl(0 0 {start} 0 {centre} 1 {stop} 0)
Bsig sig 0 v = 0.05*v(tri)*sin(2*pi*{carrier}*(time-{centre}))
Rsig sig in 100
.options method=trap
.save v(in) v(out)
.control
tran 0.1n {end} 0 {max_step}
set wr_vecnames
set wr_singlescale
wrdata env_tran.txt v(in) v(out)
echo "tran_done = 1"
.endc
"""


def main():
    code, _ = calibration.calibrate()
    freq, transfer = filt.measure(code, name="env_ac")
    ac_delay = groupdelay.delay_at(freq, transfer, CARRIER)

    tone = TONE.format(start=CENTRE - 50e-9, centre=CENTRE, stop=CENTRE + 50e-9,
                       carrier=CARRIER, end=CENTRE + 120e-9, max_step=MAX_STEP)
    spice.run("env_tran", calibration.fixed(code, analysis=tone), expect=("tran_done",))
    data = wrdata.read(spice.folder() / "env_tran.txt")
    time = wrdata.column(data, "time")
    burst = envelope.burst_delay(time, data["v(in)"], data["v(out)"], CARRIER)
    spice.report({"code": code, "ac_gd_ns": ac_delay * 1e9, "env_delay_ns": burst * 1e9,
                  "err_ps": abs(burst - ac_delay) * 1e12, "max_step_ps": MAX_STEP * 1e12})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, wrdata.TableError) as error:
        print(f"env: {error}", file=sys.stderr)
        sys.exit(1)
