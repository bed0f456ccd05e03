#!/usr/bin/env python3
"""Tables of doc/crossings.rst from the runs of make crossings."""

import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from spice import FIGURE  # noqa: E402

CORNERS = ["typ", "ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs", "sf", "fs"]

BLOCKS = {
    "cells": "ap1, ap2, ap3, ap4, inbuf, outbuf",
    "cal": "replica, biaslp",
    "unit": "gm_neg, rail, idac",
    "idac_step": "idac",
    "idac_loop": "idac",
    "cmp": "strongarm",
    "vref": "vref",
    "clkgen_seq": "clkgen",
    "start": "bias",
    "gm_pos_ac": "gm_pos",
    "vtl_loop": "vtlgen",
}

# TARGETS
# (figure, kind, limit). Kind row takes signoff's own verdict on the locked row named in limit,
# and kind max_figure holds the figure under another figure of the same run.
TARGETS = {
    "cells": [
        ("code", "none", None),
        ("filter_lin_ps", "max", 80),
        ("filter_swing_ns", "min", 2.0),
        ("filter_ripple_db", "max", 3),
        *[(f"ap{i}_f0_err_pct", "abs", 10) for i in range(1, 5)],
        *[(f"ap{i}_q_err_pct", "abs", 2) for i in range(1, 5)],
        *[(f"ap{i}_a_peak", "none", None) for i in range(1, 5)],
        ("inbuf_gain_db_600meg", "none", None),
        ("outbuf_gain_db_600meg", "none", None),
    ],
    "cal": [
        ("code", "none", None),
        ("cycles", "max", 40),
        ("err_pct", "row", "cal_accuracy"),
        ("untrimmed_pct", "none", None),
        ("replica_offset_mv", "none", None),
        ("pn_cm_max_mv", "none", None),
    ],
    "unit": [
        ("cal_code", "none", None),
        ("margin_low", "min", 6),
        ("margin_high", "min", 6),
        ("gm_err_pct_cal", "abs", 1.2),
        ("lsb_max_pct", "max", 1.2),
        ("lsb_min_pct", "above", 0),
        ("vh_v_code63", "max", 1.04),
        ("hdr_vds_mv_code63", "min", 100),
        ("iunit_ua_cal", "none", None),
        ("vcm_v_cal", "none", None),
    ],
    "idac_step": [
        ("vbp_err_lsb_40ns", "max", 0.1),
        ("vcm_err_lsb_40ns", "max", 0.1),
        ("header_err_lsb_40ns", "max", 0.1),
    ],
    "idac_loop": [
        ("pm_deg", "min", 45),
        ("ugf_mhz_code32", "none", None),
        ("gain_db_code32", "none", None),
    ],
    "cmp": [
        ("offset_mv", "abs", 2),
        ("offset_low_mv", "abs", 2),
        ("offset_high_mv", "abs", 2),
        ("kick_mv", "none", None),
    ],
    "vref": [
        ("pm_deg", "row", "vref_stability"),
        ("rout_ohm", "max_figure", "rout_max_ohm"),
        ("rout_max_ohm", "none", None),
    ],
    "clkgen_seq": [
        ("gap_rise_ps", "above", 0),
        ("gap_fall_ps", "above", 0),
        ("idle_ok", "min", 1),
        ("delay_phi1_ps", "none", None),
    ],
    "start": [
        ("err_pct", "row", "startup"),
    ],
    "gm_pos_ac": [
        ("ratio_pct", "abs", 1),
        ("phase_deg", "abs", 0.5),
        ("iunit_ua", "none", None),
    ],
    "vtl_loop": [
        ("pm_deg", "min", 45),
        ("dc_gain_db", "none", None),
        ("ugf_mhz", "none", None),
    ],
}

ROW = re.compile(r"^row (\w+), ([^:]+): .* at (\S+)$")
BEGIN = ".. begin generated tables"
END = ".. end generated tables"


class RunError(RuntimeError):
    pass


def figures_of(path):
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_run(runs, bench, corner):
    """Exit status, seconds, signoff's row verdicts and the bench's printed figures of one run."""
    log = runs / f"{bench}.{corner}.log"
    if not log.is_file():
        raise RunError(f"{log} is missing")
    outer = figures_of(log)
    if "exit" not in outer or "seconds" not in outer:
        raise RunError(f"{log} has no exit status or time")
    rows = {}
    for line in log.read_text(errors="replace").splitlines():
        match = ROW.match(line)
        if match and match.group(3) == corner:
            rows[match.group(1)] = match.group(2)
    # signoff sim prints only the first figures of a bench, so the full list is read from the
    # log that it leaves in the run's folder.
    folder = runs / f"{bench}.{corner}" / "spec" / bench / corner
    printed = {}
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            printed.update(figures_of(folder / name))
    return {"exit": int(outer["exit"]), "seconds": outer["seconds"], "rows": rows, "figures": printed}


def judge(run, figure, kind, limit):
    """The shown value and whether it passes (None where no target applies)."""
    value = run["figures"].get(figure)
    if value is None or math.isnan(value):
        return "no figure", None if kind == "none" else False
    shown = f"{value:.4g}"
    if kind == "none":
        return shown, None
    if kind == "row":
        verdict = run["rows"].get(limit)
        if verdict is None:
            return f"{shown} (no verdict)", False
        return shown, verdict.startswith("met")
    if kind == "max_figure":
        bound = run["figures"].get(limit)
        if bound is None or math.isnan(bound):
            return f"{shown} (no {limit})", False
        return shown, value <= bound
    passed = {
        "max": value <= limit,
        "min": value >= limit,
        "above": value > limit,
        "abs": abs(value) <= limit,
    }[kind]
    return shown, passed


def target_text(kind, limit):
    if kind == "none":
        return "recorded"
    if kind == "row":
        return f"row {limit}"
    if kind == "max_figure":
        return f"at most {limit}"
    words = {"max": "at most", "min": "at least", "above": "above", "abs": "within +/-"}[kind]
    return f"{words} {limit:g}".replace("+/- ", "+/-")


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def generate(runs):
    commit = (runs / "commit").read_text().strip() if (runs / "commit").is_file() else ""
    if not commit:
        raise RunError(f"{runs / 'commit'} is missing or empty")
    jobs = (runs / "jobs").read_text().strip() if (runs / "jobs").is_file() else ""
    if not jobs.isdigit():
        raise RunError(f"{runs / 'jobs'} is missing or not a count")
    results = {(b, c): read_run(runs, b, c) for b in TARGETS for c in CORNERS}

    out = [BEGIN, "",
           "Generated by ``crossings/tables.py`` from the runs of ``make crossings`` on commit",
           f"``{commit}``. Schematic figures with ap4's extraction, one run a case, with ``typ`` for",
           "reference. A summary entry of miss N counts the figures of that run that miss their target.", ""]

    summary = []
    for bench in TARGETS:
        cells = []
        for corner in CORNERS:
            run = results[(bench, corner)]
            misses = sum(1 for f, k, l in TARGETS[bench] if judge(run, f, k, l)[1] is False)
            if run["exit"] != 0 and not run["figures"]:
                cells.append(f"error (exit {run['exit']})")
            elif misses:
                cells.append(f"miss {misses}")
            else:
                cells.append("pass")
        summary.append([f"``{bench}``"] + cells)
    out += ["Summary", "~~~~~~~", ""]
    out += list_table(["Bench"] + CORNERS, summary)

    times = [[f"``{b}``", BLOCKS[b]] + [f"{results[(b, c)]['seconds']:.0f}" for c in CORNERS] for b in TARGETS]
    out += ["Run times", "~~~~~~~~~", ""]
    out += [f"Wall-clock seconds of each run, {jobs} runs at a time on a shared machine.", ""]
    out += list_table(["Bench", "Blocks"] + CORNERS, times)

    out += ["Figures", "~~~~~~~", ""]
    for bench in TARGETS:
        rows = []
        for figure, kind, limit in TARGETS[bench]:
            row = [f"``{figure}``", target_text(kind, limit)]
            for corner in CORNERS:
                shown, passed = judge(results[(bench, corner)], figure, kind, limit)
                row.append(f"{shown} miss" if passed is False else shown)
            rows.append(row)
        out += [f"``{bench}``", "^" * (len(bench) + 4), ""]
        out += list_table(["Figure", "Target"] + CORNERS, rows)
    return "\n".join(out + [END])


def replace_block(text, block):
    start, end = text.find(BEGIN), text.find(END)
    if start < 0 or end < start:
        raise RunError(f"the document has no '{BEGIN}' ... '{END}' block")
    return text[:start] + block + text[end + len(END):]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path)
    parser.add_argument("doc", type=pathlib.Path)
    args = parser.parse_args()
    block = generate(args.runs)
    args.doc.write_text(replace_block(args.doc.read_text(), block))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
