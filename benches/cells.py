#!/usr/bin/env python3
"""cells: AC of the filter at one code, each cell's f0 and Q fitted from its own group delay.

A block bench outside the signed rows (make cells). The code is CELLS_CODE if
set, else the one that the calibration loop finds at this corner.
"""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "synth"))
sys.path.insert(0, str(ROOT / "benches"))
import calibration  # noqa: E402
import poles  # noqa: E402
import spice  # noqa: E402
from analysis import groupdelay, wrdata  # noqa: E402

NODES = ["v(in)", "v(xdut.xfilt.f0)", "v(xdut.xfilt.f1)", "v(xdut.xfilt.f2)", "v(xdut.xfilt.f3)",
         "v(xdut.xfilt.f4)", "v(out)"]
INNER = [f"v(xdut.xfilt.x{i}.a)" for i in range(1, 5)]
RAILS = [f"v(xdut.xfilt.x{i}.h)" for i in range(1, 5)]

AC = """\
Vsig sig 0 dc 0 ac 1
Rsig sig in 100
.save {nodes} {rail_nodes}
.control
op
{rails}
ac lin 601 0.1e9 0.7e9
set wr_vecnames
set wr_singlescale
wrdata cells_ac.txt {nodes}
echo "ac_points = 601"
.endc
"""


def header_probes(netlist, cell):
    """Drain-current probes of CELL's header, from its schematic or its flat extraction.

    A schematic cell holds one rail instance. An extracted cell holds the header's pieces
    as PMOS with their gate on vbp and their source on vdd.
    """
    match = re.search(rf"^\.subckt {cell} (.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError(f"no subcircuit {cell} in the netlist")
    body = match.group(1)
    if re.search(r"^xrail \S+ h vdd vss rail\b", body, re.M | re.I):
        return ["xrail.xh"]
    pieces = [m.group(1).lower() for m in re.finditer(
        r"^(x\S+) (?:h vbp vdd|vdd vbp h) vdd sg13_lv_pmos\b", body, re.M | re.I)]
    if not pieces:
        raise spice.SimulationError(f"{cell}: no header found")
    return pieces


def main():
    code = int(os.environ["CELLS_CODE"]) if os.environ.get("CELLS_CODE") else calibration.calibrate()[0]
    nodes = " ".join(NODES + INNER)
    netlist = pathlib.Path(spice.setting("SIGNOFF_NETLIST")).read_text()
    rails = []
    for i in range(1, 5):
        current = " + ".join(f"abs(@n.xdut.xfilt.x{i}.{p}.nsg13_lv_pmos[ids])" for p in header_probes(netlist, f"ap{i}"))
        rails.append(f"let rail{i}_ua = 1e6 * ({current})\n"
                     f"let rail{i}_v = v(xdut.xfilt.x{i}.h)\n"
                     f"echo \"ap{i}_rail_ua = $&rail{i}_ua\"\n"
                     f"echo \"ap{i}_rail_v = $&rail{i}_v\"")
    rails = "\n".join(rails)
    figures_op = spice.run("cells_ac", calibration.fixed(code, analysis=AC.format(nodes=nodes, rails=rails, rail_nodes=" ".join(RAILS))),
                           expect=("ac_points",) + tuple(f"ap{i}_rail_ua" for i in range(1, 5)))
    data = wrdata.read(spice.folder() / "cells_ac.txt")
    freq = wrdata.column(data, "frequency").real
    f0s, qs = poles.read_table(ROOT / "synth" / "cells.csv")
    figures = {"code": code}
    figures.update({k: v for k, v in figures_op.items() if k.startswith("ap")})
    for i in range(4):
        h = data[NODES[i + 2]] / data[NODES[i + 1]]
        tau = groupdelay.group_delay(freq, -h)
        fit_f0, fit_q, rms = poles.recover(freq, tau, [f0s[i]], [qs[i]])
        figures[f"ap{i + 1}_f0_ghz"] = fit_f0[0] / 1e9
        figures[f"ap{i + 1}_q"] = fit_q[0]
        figures[f"ap{i + 1}_f0_err_pct"] = 100 * (fit_f0[0] / f0s[i] - 1)
        figures[f"ap{i + 1}_q_err_pct"] = 100 * (fit_q[0] / qs[i] - 1)
        figures[f"ap{i + 1}_fit_rms_ps"] = rms * 1e12
        figures[f"ap{i + 1}_gain_db_min"] = float(np.min(20 * np.log10(np.abs(h))))
        figures[f"ap{i + 1}_gain_db_max"] = float(np.max(20 * np.log10(np.abs(h))))
        figures[f"ap{i + 1}_a_peak"] = float(np.max(np.abs(data[INNER[i]] / data[NODES[i + 1]])))
    for name, (a, b) in {"inbuf": (0, 1), "outbuf": (5, 6)}.items():
        h = data[NODES[b]] / data[NODES[a]]
        figures[f"{name}_gain_db_600meg"] = float(20 * np.log10(np.abs(np.interp(0.6e9, freq, np.abs(h)))))
        figures[f"{name}_gd_ps_400meg"] = groupdelay.delay_at(freq, -h, 0.4e9) * 1e12
    whole = groupdelay.band_figures(freq, data["v(out)"] / data["v(in)"])
    figures.update({f"filter_{k}": v for k, v in whole.items()})
    spice.report(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, wrdata.TableError) as error:
        print(f"cells: {error}", file=sys.stderr)
        sys.exit(1)
