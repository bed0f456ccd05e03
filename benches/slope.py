#!/usr/bin/env python3
"""slope: calibration at SLOPE 00, 01 and 10, each followed by AC; slope change against nominal."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import calibration  # noqa: E402
import filt  # noqa: E402
import spice  # noqa: E402
from analysis import groupdelay, wrdata  # noqa: E402


def steps(nominal, up, down):
    """Slope change of the raised and the lowered setting against nominal, in percent.

    Both are positive when the pins move the slope the way they should.
    """
    if nominal <= 0:
        raise ValueError(f"nominal slope {nominal:g} ns/GHz is not positive")
    return 100 * (up / nominal - 1), 100 * (1 - down / nominal)


def main():
    figures = {}
    for slope in ("00", "01", "10"):
        code, _ = calibration.calibrate(slope, name=f"cal_core_{slope}")
        freq, transfer = filt.measure(code, slope, name=f"slope_ac_{slope}")
        figures[slope] = groupdelay.band_figures(freq, transfer)
        figures[slope]["code"] = code
    up_pct, down_pct = steps(figures["00"]["slope_ns_per_ghz"], figures["01"]["slope_ns_per_ghz"],
                             figures["10"]["slope_ns_per_ghz"])
    spice.report({
        "code_00": figures["00"]["code"], "code_01": figures["01"]["code"], "code_10": figures["10"]["code"],
        "up_pct": up_pct,
        "down_pct": down_pct,
        "lin_ps": max(figures["01"]["lin_ps"], figures["10"]["lin_ps"]),
    })
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, wrdata.TableError) as error:
        print(f"slope: {error}", file=sys.stderr)
        sys.exit(1)
