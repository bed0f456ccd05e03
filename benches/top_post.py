#!/usr/bin/env python3
"""Envelope-peak delays of the two bursts of the top bench, and their difference."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from analysis import envelope, wrdata  # noqa: E402

BURSTS = {"0.15": (0.15e9, 4.0e-6), "0.6": (0.6e9, 4.25e-6)}
HALF_WINDOW = 110e-9


def rise(time, signal_in, signal_out, bursts=BURSTS):
    """Delay of each burst, and the 0.6 GHz burst's delay less the 0.15 GHz burst's (seconds)."""
    delays = {}
    for label, (carrier, centre) in bursts.items():
        keep = np.abs(time - centre) <= HALF_WINDOW
        delays[label] = envelope.burst_delay(time[keep], signal_in[keep], signal_out[keep], carrier)
    return delays, delays["0.6"] - delays["0.15"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or sys.exit("top_post: SIGNOFF_DIR is not set"))
    table = wrdata.read(folder / "top_bursts.txt")
    time = wrdata.column(table, "time")
    delays, difference = rise(time, wrdata.column(table, "v(in)"), wrdata.column(table, "v(out)"))
    print(f"delay_ns_150meg = {delays['0.15'] * 1e9:.6g}")
    print(f"delay_ns_600meg = {delays['0.6'] * 1e9:.6g}")
    print(f"rise_ns = {difference * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, wrdata.TableError) as error:
        print(f"top_post: {error}", file=sys.stderr)
        sys.exit(2)
