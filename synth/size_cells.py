#!/usr/bin/env python3
"""Size the all-pass cells from measured unit data, each loaded by the stage that follows it.

The unit transconductors (gm_neg and gm_pos at k = 1, each on its own rail)
are run in AC at the typical corner and a fixed code, and their two-port
admittances are scaled so that gm_pos meets the calibration target. Each cell
is then a nodal network of those two-ports, the MIM capacitors and the wire
estimates, loaded by the input admittance of the next stage, and its in-place
transfer OUT/IN is fitted in magnitude and phase to the ideal all-pass section
of synth/cells.csv:

    H(s) = -(s^2 - s w0/Q + w0^2) / (s^2 + s w0/Q + w0^2)

The fit moves every element that the cell's equations tie together (Gm1 with
the damping diodes, the high-pass diode with the MIM at B, the output sum with
its diode), so a cell stays an all-pass section at its calibrated code. Cells
are fitted from the last to the first, because each is loaded by the next.

Each cell's C_hp and output-sum leg load the cell before it, and a cell fitted
alone takes as much C_hp as its bound allows, so the first cells end far from
their sections. A second fit therefore moves the elements of all four cells
together, against the product of the ideal sections (with a free gain and a
pure delay) and against its group delay across the band, with inbuf and outbuf
in place.

The numbers of design/ap1.sp to ap4.sp (k multiples, MIM sides and the rail's
unit count) are rewritten in place.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np
from scipy.optimize import least_squares

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "synth"))
import poles  # noqa: E402
from analysis import groupdelay, wrdata  # noqa: E402

CELLS = ["ap1", "ap2", "ap3", "ap4"]
BLOCKS = ["gm_neg", "rail", "gm_pos", "vtlgen", "bias", "idac"]
FREQ = np.linspace(0.05e9, 0.9e9, 86)
FIT_BAND = (0.1e9, 0.75e9)
GM_TARGET = 0.25e-3        # gm_pos unit at the calibrated code, typ (C = 0.5 pF)
WIRE = 5e-15               # node estimate where a cell's schematic gives none
LOAD = 150e-15
K_REF = 4                  # units measured at this multiple, so finger rounding is small
MIM_MIN = 0.05e-12
BAND = (0.15e9, 0.6e9)

# FIT BOUNDS
# 0.08 units is the smallest damping diode that the kit draws (a 0.15 um NMOS).
LOWER = {"k1": 0.3, "kx": 0.1, "kqa": 0.08, "kqb": 0.08, "k2": 0.3, "k3": 0.3, "c_a": MIM_MIN, "c_b": MIM_MIN,
         "kl0": 1.0, "kl1": 1.0, "kld": 1.0, "c_hp": 0.05e-12}
UPPER = {"k1": 60, "kx": 30, "kqa": 30, "kqb": 30, "k2": 60, "k3": 60, "c_a": 1.2e-12, "c_b": 1.2e-12,
         "kl0": 12, "kl1": 60, "kld": 40, "c_hp": 0.5e-12}
# The chain fit may go past the output sum's bounds. Its start must still come from cells fitted
# within them, because the output legs' gates load the cell before, and cells fitted alone up to
# kl0 = 40 take all of it and leave the chain fit at 75 ps instead of 29 ps (unit model, typ).
CHAIN_UPPER = {"kl0": 40, "kl1": 120, "kld": 120}


# UNIT MEASUREMENT

UNIT_DECK = """\
* unit two-ports
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
{blocks}
Vvdd vdd 0 1.2
Vd5 d5 0 {d5}
Vd4 d4 0 {d4}
Vd3 d3 0 {d3}
Vd2 d2 0 {d2}
Vd1 d1 0 {d1}
Vd0 d0 0 {d0}
Xbias iref vdd 0 bias
Xdac iref d5 d4 d3 d2 d1 d0 vbp vtl vcm vdd 0 idac
Eref ref 0 vcm 0 1

Xrn vbp hn vdd 0 rail units={k_ref}
V1n inn ref dc 0 ac 1
V2n outn ref dc 0 ac 0
Xn inn outn hn 0 gm_neg k={k_ref}

Xrp vbp hp vdd 0 rail units={pos_units}
V1p inp ref dc 0 ac 1
V2p outp ref dc 0 ac 0
Xp inp outp hp vtl 0 gm_pos k={k_ref}

.options method=gear reltol=1e-4
.control
op
let i_neg = -i(Vvdd)
echo "rail_neg_v = $&v(hn)"
echo "rail_pos_v = $&v(hp)"
echo "vcm_v = $&v(vcm)"
ac lin {points} {fstart} {fstop}
set wr_vecnames
set wr_singlescale
wrdata port1.txt i(V1n) i(V2n) i(V1p) i(V2p)
alter V1n acmag=0
alter V1p acmag=0
alter V2n acmag=1
alter V2p acmag=1
ac lin {points} {fstart} {fstop}
wrdata port2.txt i(V1n) i(V2n) i(V1p) i(V2p)
.endc
.end
"""


def spice_folder():
    folder = pathlib.Path(tempfile.mkdtemp(prefix="size_cells_"))
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    return folder


def measure_units(code, pos_units):
    """Per-unit two-port admittances of gm_neg and gm_pos on FREQ, as {name: (y11, y12, y21, y22)}."""
    folder = spice_folder()
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    blocks = "\n".join(f".include {ROOT / 'design' / name}.sp" for name in BLOCKS)
    bits = {f"d{i}": 1.2 if code >> i & 1 else 0 for i in range(6)}
    deck = UNIT_DECK.format(models=models, blocks=blocks, k_ref=K_REF, pos_units=pos_units * K_REF,
                            points=len(FREQ), fstart=FREQ[0], fstop=FREQ[-1], **bits)
    (folder / "units.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "units.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "port2.txt").exists():
        raise RuntimeError(f"{folder}/units.sp failed:\n{result.stdout[-2000:]}")
    levels = dict(re.findall(r"^(\w+_v) = ([-0-9.e+]+)", result.stdout, re.MULTILINE))
    port1, port2 = ({k.lower(): v for k, v in wrdata.read(folder / name).items()} for name in ("port1.txt", "port2.txt"))
    # current into the device is minus the source's branch current
    units = {}
    for name, (one, two) in {"neg": ("i(v1n)", "i(v2n)"), "pos": ("i(v1p)", "i(v2p)")}.items():
        y11, y21 = -port1[one] / K_REF, -port1[two] / K_REF
        y12, y22 = -port2[one] / K_REF, -port2[two] / K_REF
        units[name] = np.array([y11, y12, y21, y22])
    return units, {k: float(v) for k, v in levels.items()}


def calibrated(units, target=GM_TARGET):
    """Scale the current-borne (real) parts so that gm_pos meets the target at low frequency.

    Gm/C is what the calibration holds, so this stands in for finding the
    calibrated code; the capacitive (imaginary) parts do not scale.
    """
    scale = target / abs(units["pos"][2][0])
    return {name: y.real * scale + 1j * y.imag for name, y in units.items()}, scale


# CELL NETWORK

def diode(y):
    return y[0] + y[1] + y[2] + y[3]


def mim_ff(side_um):
    return 1.5 * side_um**2 + 0.2 * side_um


def mim_side(c_ff):
    return (-0.2 + math.sqrt(0.04 + 6.0 * c_ff)) / 3.0


def wire_estimates(name):
    """Estimated wire capacitance at x, a, b, out and in, as the cell's schematic gives it.

    A drawn cell carries none (its extraction does), so its nodes get none here unless its
    extraction is given (extracted_wires).
    """
    text = (ROOT / "design" / f"{name}.sp").read_text()
    values = dict(re.findall(r"^Cw_(\w+) \w+ vss ([0-9.]+)f", text, flags=re.MULTILINE))
    if not values:
        return (0.0,) * 5
    return tuple(float(values.get(node, 0.0)) * 1e-15 for node in NODES)


def extracted_wires(netlist):
    """Wire capacitance at x, a, b, out and in of a drawn cell, from its extracted netlist.

    Every extracted capacitor that touches a node counts in full at that node, as if its other
    plate were at AC ground: most of them go to vss, the rail and vtl.
    """
    totals = dict.fromkeys(NODES, 0.0)
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("c"):
            for node in fields[1:3]:
                if node in totals:
                    totals[node] += float(fields[3])
    return tuple(totals[node] for node in NODES)


NODES = ("x", "a", "b", "out", "in")
WIRES = [(WIRE,) * 4 + (0.0,)] * 4


def cell_network(p, units, f, load, wire=(WIRE,) * 4 + (0.0,)):
    """OUT/IN of one cell and its input admittance; load is the admittance at OUT."""
    w = 2 * np.pi * f
    neg, pos = units["neg"], units["pos"]
    n = len(f)
    x, a, b, o = 0, 1, 2, 3
    y = np.zeros((n, 4, 4), dtype=complex)
    rhs = np.zeros((n, 4), dtype=complex)

    def two_port(k, yp, i, j):
        y[:, i, i] += k * yp[0]
        y[:, i, j] += k * yp[1]
        y[:, j, i] += k * yp[2]
        y[:, j, j] += k * yp[3]

    y_hp = 1j * w * p["c_hp"]
    y[:, x, x] += y_hp
    rhs[:, x] += y_hp
    y[:, x, x] += p["kx"] * diode(neg)
    two_port(p["k1"], neg, x, a)
    y[:, a, a] += p["kqa"] * diode(neg) + 1j * w * p["c_a"]
    two_port(p["k2"], pos, a, b)
    y[:, b, b] += p["kqb"] * diode(neg) + 1j * w * p["c_b"]
    two_port(p["k3"], neg, b, a)
    # output sum: input leg from IN, A leg, diode and the next stage
    y[:, o, o] += p["kl0"] * neg[3]
    rhs[:, o] -= p["kl0"] * neg[2]
    two_port(p["kl1"], neg, a, o)
    y[:, o, o] += p["kld"] * diode(neg) + load
    for node in (x, a, b, o):
        y[:, node, node] += 1j * w * wire[node]
    v = np.linalg.solve(y, rhs[..., None])[..., 0]
    y_in = y_hp * (1 - v[:, x]) + p["kl0"] * (neg[0] + neg[1] * v[:, o]) + 1j * w * wire[4]
    return v[:, o], y_in


def allpass(f, f0, q):
    s = 2j * np.pi * f
    w0 = 2 * np.pi * f0
    return -(s**2 - s * w0 / q + w0**2) / (s**2 + s * w0 / q + w0**2)


NAMES = ["k1", "kx", "kqa", "kqb", "k2", "k3", "c_a", "c_b", "kl0", "kl1", "kld", "c_hp"]


def unpack(x):
    return dict(zip(NAMES, np.exp(x)))


def log_bounds(upper=None):
    upper = dict(UPPER, **(upper or {}))
    return np.log([LOWER[name] for name in NAMES]), np.log([upper[name] for name in NAMES])


def fit_cell(f0, q, units, load, k_l0, wire, cap=0.5e-12):
    """Element values of one cell whose in-place OUT/IN is the ideal section."""
    neg_gm = abs(units["neg"][2][0])
    pos_gm = abs(units["pos"][2][0])
    w0 = 2 * np.pi * f0
    g = w0 * cap / (2 * q)
    gm23 = math.sqrt(max((w0 * cap) ** 2 - g * g, 1e-12))
    g_diode = abs(diode(units["neg"])[0])
    c_hp = cap / 2
    # Starts that split Gm2 Gm3 differently: gm_pos carries far more capacitance per mS than
    # gm_neg, so a small Gm2 against a large Gm3 can be the only way to the section's w0.
    starts = []
    for split in (1.0, 0.5, 0.25):
        for level in (1.0, 0.5):
            starts.append({"k1": 2 * g / neg_gm, "kx": g * 0.6 / g_diode, "kqa": g / g_diode,
                           "kqb": g / g_diode, "k2": split * gm23 / pos_gm, "k3": gm23 / split / neg_gm,
                           "c_a": 0.3e-12, "c_b": 0.3e-12, "kl0": level * k_l0,
                           "kl1": 2 * level * k_l0, "kld": level * k_l0, "c_hp": c_hp * level})
    inside = (FREQ >= FIT_BAND[0]) & (FREQ <= FIT_BAND[1])
    f = FREQ[inside]
    target = allpass(f, f0, q)
    band_units = {name: y[:, inside] for name, y in units.items()}

    def residual(x):
        h, _ = cell_network(unpack(x), band_units, f, load[inside], wire)
        error = h / target - 1
        return np.concatenate([error.real, error.imag])

    lower, upper = log_bounds()
    best = None
    for start in starts:
        x0 = np.clip(np.log([start[name] for name in NAMES]), lower + 1e-9, upper - 1e-9)
        solution = least_squares(residual, x0, bounds=(lower, upper), max_nfev=3000)
        if best is None or solution.cost < best.cost:
            best = solution
    p = unpack(best.x)
    h_full, y_in = cell_network(p, units, FREQ, load, wire)
    error = np.abs(h_full[inside] / target - 1)
    return p, y_in, float(np.max(error))


# the netlist line of each element
UNIT_LINES = {"kx": "Xgx", "k1": "Xgm1", "kqa": "Xgqa", "k2": "Xgm2", "kqb": "Xgqb", "k3": "Xgm3",
              "kl0": "Xgl0", "kl1": "Xgl1", "kld": "Xgld"}
MIM_LINES = {"c_a": "XCa", "c_b": "XCb", "c_hp": "XChp"}


def read_cell(name):
    """Element values of a cell as its netlist gives them (a drawn cell is held at these)."""
    text = (ROOT / "design" / f"{name}.sp").read_text()
    k = dict(re.findall(r"^(X\w+) .* k=([0-9.]+)", text, flags=re.MULTILINE))
    side = dict(re.findall(r"^(XC\w+) \S+ \S+ cap_cmim w=([0-9.]+)u", text, flags=re.MULTILINE))
    p = {key: float(k[inst]) for key, inst in UNIT_LINES.items()}
    p.update({key: mim_ff(float(side[inst])) * 1e-15 for key, inst in MIM_LINES.items()})
    return p


HELD = set()


# CHAIN

def buffer_y(units, k, f):
    """Input admittance of a gm_neg of multiple k whose output is held (AC ground)."""
    return k * units["neg"][0]


def size_all(units, f0s, qs, k_l0):
    w = 2 * np.pi * FREQ
    outbuf_in = buffer_y(units, 12, FREQ) + 1j * w * 0
    load = outbuf_in
    fitted = [None] * 4
    for i in reversed(range(4)):
        if CELLS[i] in HELD:
            p = read_cell(CELLS[i])
            _, y_in = cell_network(p, units, FREQ, load, WIRES[i])
            fitted[i] = (p, float("nan"))
        else:
            p, y_in, worst = fit_cell(f0s[i], qs[i], units, load, k_l0, WIRES[i])
            fitted[i] = (p, worst)
        load = y_in
    return fitted


def chain(fitted, units):
    """OUT/IN of inbuf, the four cells and outbuf from the unit model (ideal source)."""
    neg = units["neg"]
    w = 2 * np.pi * FREQ
    # outbuf: gm_neg k=12 into a k=12 diode and the 150 fF load
    load_out = 12 * diode(neg) + 12 * neg[3] + 1j * w * (LOAD + 10e-15)
    h_out = -12 * neg[2] / load_out
    load = 12 * neg[0] + 12 * neg[1] * h_out
    cells = []
    for i in reversed(range(4)):
        h, y_in = cell_network(fitted[i][0], units, FREQ, load, WIRES[i])
        cells.insert(0, h)
        load = y_in
    load_in = 12 * diode(neg) + 12 * neg[3] + load + 1j * w * 10e-15
    h_in = -12 * neg[2] / load_in
    return h_in * np.prod(cells, axis=0) * h_out


def chain_fit(fitted, units, f0s, qs, max_nfev=3000):
    """All four cells moved together, so that the chain matches the ideal sections' product."""
    ideal = np.prod([allpass(FREQ, f0, q) for f0, q in zip(f0s, qs)], axis=0)
    inside = (FREQ >= FIT_BAND[0]) & (FREQ <= FIT_BAND[1])
    band = (FREQ >= BAND[0] * (1 - 1e-9)) & (FREQ <= BAND[1] * (1 + 1e-9))
    # group delay error in ns, weighted as much as the complex error over the whole fit band
    delay_weight = math.sqrt(np.count_nonzero(inside) / np.count_nonzero(band)) / 1e-9

    def cells_of(x):
        return [(unpack(x[12 * i:12 * i + 12]), 0.0) for i in range(4)]

    def residual(x, weight):
        ratio = chain(cells_of(x), units) / (ideal * np.exp(x[48] - 2j * np.pi * FREQ * x[49]))
        error = ratio[inside] - 1
        if not weight:
            return np.concatenate([error.real, error.imag])
        delay = groupdelay.group_delay(FREQ, ratio)
        return np.concatenate([error.real, error.imag, weight * delay[band]])

    lower, upper = log_bounds(CHAIN_UPPER)
    lower = np.concatenate([np.tile(lower, 4), [-1.0, -5e-9]])
    upper = np.concatenate([np.tile(upper, 4), [1.0, 5e-9]])
    start = chain(fitted, units) / ideal
    delay = -np.polyfit(2 * np.pi * FREQ[inside], np.unwrap(np.angle(start[inside])), 1)[0]
    x0 = np.concatenate([np.log([p[name] for name in NAMES]) for p, _ in fitted]
                        + [[math.log(np.mean(np.abs(start[inside]))), delay]])
    x0 = np.clip(x0, lower + 1e-9, upper - 1e-9)
    # a held (drawn) cell keeps its values
    for i, name in enumerate(CELLS):
        if name in HELD:
            x0[12 * i:12 * i + 12] = np.log([fitted[i][0][key] for key in NAMES])
            lower[12 * i:12 * i + 12] = x0[12 * i:12 * i + 12] - 1e-9
            upper[12 * i:12 * i + 12] = x0[12 * i:12 * i + 12] + 1e-9
    # The delay term joins only once the complex fit has converged: with it from the start the
    # fit stops near 80 ps, against under 30 ps in two steps (unit model, typ).
    x = x0
    for weight in (0.0, delay_weight):
        x = least_squares(residual, x, bounds=(lower, upper), max_nfev=max_nfev, x_scale="jac", args=(weight,)).x
    cells = cells_of(x)
    return [(p, in_place_error(cells, units, i, f0s[i], qs[i])) for i, (p, _) in enumerate(cells)]


def in_place_error(cells, units, index, f0, q):
    """Worst |H/H_ideal - 1| of one cell over the fit band, loaded by the cells after it."""
    load = buffer_y(units, 12, FREQ)
    for i in reversed(range(index + 1, 4)):
        _, load = cell_network(cells[i][0], units, FREQ, load, WIRES[i])
    h, _ = cell_network(cells[index][0], units, FREQ, load, WIRES[index])
    inside = (FREQ >= FIT_BAND[0]) & (FREQ <= FIT_BAND[1])
    return float(np.max(np.abs(h[inside] / allpass(FREQ[inside], f0, q) - 1)))


# WRITING THE CELLS

def rewrite(name, p, pos_units):
    path = ROOT / "design" / f"{name}.sp"
    text = path.read_text()
    values = {inst: p[key] for key, inst in UNIT_LINES.items()}
    for inst, k in values.items():
        text, count = re.subn(rf"^({inst} .* k=)[0-9.]+", lambda m: f"{m.group(1)}{k:.4g}", text, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"{path}: no single line for {inst}")
    for inst, c in {inst: p[key] for key, inst in MIM_LINES.items()}.items():
        side = mim_side(c * 1e15)
        text, count = re.subn(rf"^({inst} \S+ \S+ cap_cmim) w=[0-9.]+u l=[0-9.]+u",
                              lambda m: f"{m.group(1)} w={side:.3f}u l={side:.3f}u", text, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"{path}: no single line for {inst}")
    units = sum(values.values()) - p["k2"] + p["k2"] * pos_units
    text, count = re.subn(r"^(Xrail vbp h vdd vss rail units=)[0-9.]+", lambda m: f"{m.group(1)}{units:.4g}",
                          text, flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError(f"{path}: no single rail line")
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", default=str(ROOT / "synth" / "cells.csv"))
    parser.add_argument("--code", type=int, default=32, help="DAC code of the unit measurement")
    parser.add_argument("--pos-units", type=float, required=True,
                        help="rail units that one gm_pos of k = 1 draws")
    parser.add_argument("--k-l0", type=float, default=6.0,
                        help="multiple of the output sum's input leg, which sets the output's level")
    parser.add_argument("--upper", action="append", default=[], metavar="NAME=VALUE",
                        help="raise or lower one element's upper bound (k in units, capacitance in F)")
    parser.add_argument("--lower", action="append", default=[], metavar="NAME=VALUE",
                        help="move one element's lower bound")
    parser.add_argument("--chain-upper", action="append", default=[], metavar="NAME=VALUE",
                        help="an output-sum bound of the chain fit alone (kl0, kl1, kld)")
    parser.add_argument("--cells-only", action="store_true", help="skip the fit of the whole chain")
    parser.add_argument("--extracted", action="append", default=[], metavar="CELL=NETLIST",
                        help="wire capacitance of a drawn cell from its extracted netlist")
    parser.add_argument("--hold", action="append", default=[], metavar="CELL",
                        help="keep a drawn cell at its netlist's values and fit the others around it")
    parser.add_argument("--write", action="store_true", help="rewrite design/ap1.sp to ap4.sp")
    args = parser.parse_args(argv)
    for bounds, items in ((UPPER, args.upper), (LOWER, args.lower), (CHAIN_UPPER, args.chain_upper)):
        for item in items:
            name, _, value = item.partition("=")
            if name not in bounds:
                parser.error(f"no element {name}")
            bounds[name] = float(value)

    WIRES[:] = [wire_estimates(name) for name in CELLS]
    HELD.update(args.hold)
    for item in args.extracted:
        name, _, netlist = item.partition("=")
        if name not in CELLS:
            parser.error(f"no cell {name}")
        WIRES[CELLS.index(name)] = extracted_wires(netlist)
    for name, wire in zip(CELLS, WIRES):
        print(f"{name} wire estimate (fF): " + ", ".join(f"{n} {1e15 * c:.1f}" for n, c in zip(NODES, wire)))
    units, levels = measure_units(args.code, args.pos_units)
    units, scale = calibrated(units)
    print("unit measurement: " + ", ".join(f"{k} {v:.4g}" for k, v in levels.items())
          + f", gm scale to the target {scale:.4g}")
    f0s, qs = poles.read_table(args.cells)
    fitted = size_all(units, f0s, qs, args.k_l0)
    for name, (p, worst) in zip(CELLS, fitted):
        print(f"{name}: worst |H/H_ideal - 1| {100 * worst:.2f} %, " + " ".join(
            f"{k}={v * 1e15:.1f}fF" if k.startswith("c_") else f"{k}={v:.3f}" for k, v in p.items()))
    figures = groupdelay.band_figures(FREQ, chain(fitted, units))
    print("chain model, cells fitted alone: " + ", ".join(f"{k} {v:.4g}" for k, v in figures.items()))
    if not args.cells_only:
        fitted = chain_fit(fitted, units, f0s, qs)
        for name, (p, worst) in zip(CELLS, fitted):
            print(f"{name} in the chain fit: worst |H/H_ideal - 1| {100 * worst:.2f} %, " + " ".join(
                f"{k}={v * 1e15:.1f}fF" if k.startswith("c_") else f"{k}={v:.3f}" for k, v in p.items()))
        figures = groupdelay.band_figures(FREQ, chain(fitted, units))
        print("chain model, chain fit: " + ", ".join(f"{k} {v:.4g}" for k, v in figures.items()))
    if args.write:
        for name, (p, _) in zip(CELLS, fitted):
            if name not in HELD:
                rewrite(name, p, args.pos_units)
    return 0


if __name__ == "__main__":
    sys.exit(main())
