import math
import shutil

import numpy as np
import pytest

import size_cells

FREQ = np.linspace(0.05e9, 0.9e9, 86)
GM = 0.25e-3


def ideal_units(pos_sign=-1.0):
    zero = np.zeros(len(FREQ), complex)
    one = np.ones(len(FREQ), complex)
    return {"neg": np.array([zero, zero, GM * one, zero]), "pos": np.array([zero, zero, pos_sign * GM * one, zero])}


def section_elements(f0, q, cap=0.5e-12, split=1.0):
    # the architecture's sizing with lossless units and no gate load at X
    w0 = 2 * math.pi * f0
    g = w0 * cap / (2 * q)
    gm23 = math.sqrt((w0 * cap) ** 2 - g * g)
    return {"k1": 2 * g / GM, "kx": g / 2 / GM, "kqa": g / GM, "kqb": g / GM, "k2": split * gm23 / GM,
            "k3": gm23 / split / GM, "c_a": cap, "c_b": cap, "kl0": 4, "kl1": 8, "kld": 4, "c_hp": cap / 2}


@pytest.mark.parametrize("split", [1.0, 0.4])
def test_lossless_cell_is_the_section(split):
    p = section_elements(0.6e9, 1.5, split=split)
    h, _ = size_cells.cell_network(p, ideal_units(), FREQ, np.zeros(len(FREQ)), (0.0,) * 5)
    assert np.max(np.abs(h / size_cells.allpass(FREQ, 0.6e9, 1.5) - 1)) < 1e-9


def test_wrong_sign_or_factor_is_not_the_section():
    target = size_cells.allpass(FREQ, 0.6e9, 1.5)
    p = section_elements(0.6e9, 1.5)
    h, _ = size_cells.cell_network(p, ideal_units(pos_sign=1.0), FREQ, np.zeros(len(FREQ)), (0.0,) * 5)
    assert np.max(np.abs(h / target - 1)) > 0.1
    p["kl1"] *= 2
    h, _ = size_cells.cell_network(p, ideal_units(), FREQ, np.zeros(len(FREQ)), (0.0,) * 5)
    assert np.max(np.abs(h / target - 1)) > 0.1


def test_wire_estimates_follow_the_schematic(tmp_path, monkeypatch):
    (tmp_path / "design").mkdir()
    shutil.copy(size_cells.ROOT / "design" / "ap1.sp", tmp_path / "design" / "ap1.sp")
    (tmp_path / "design" / "ap9.sp").write_text(".subckt ap9 in out vbp vtl vdd vss\n.ends ap9\n")
    monkeypatch.setattr(size_cells, "ROOT", tmp_path)
    assert size_cells.wire_estimates("ap1") == pytest.approx((7e-15, 11e-15, 9e-15, 11e-15, 0.0))
    assert size_cells.wire_estimates("ap9") == (0.0,) * 5


def test_rewrite_sets_every_capacitor(tmp_path, monkeypatch):
    (tmp_path / "design").mkdir()
    shutil.copy(size_cells.ROOT / "design" / "ap1.sp", tmp_path / "design" / "ap1.sp")
    monkeypatch.setattr(size_cells, "ROOT", tmp_path)
    p = section_elements(0.4e9, 0.83)
    p.update(c_a=0.2e-12, c_b=0.3e-12, c_hp=0.4e-12)
    size_cells.rewrite("ap1", p, 6.4)
    text = (tmp_path / "design" / "ap1.sp").read_text()
    for inst, c in (("XCa", 0.2e-12), ("XCb", 0.3e-12), ("XChp", 0.4e-12)):
        line = next(row for row in text.splitlines() if row.startswith(inst + " "))
        side = float(line.split("w=")[1].split("u")[0])
        assert size_cells.mim_ff(side) == pytest.approx(c * 1e15, rel=1e-3)
    assert f"Xgm1 x a h vss gm_neg k={p['k1']:.4g}" in text


def test_rewrite_refuses_a_cell_without_its_lines(tmp_path, monkeypatch):
    (tmp_path / "design").mkdir()
    text = (size_cells.ROOT / "design" / "ap1.sp").read_text()
    (tmp_path / "design" / "ap1.sp").write_text("\n".join(
        row for row in text.splitlines() if not row.startswith("XChp ")))
    monkeypatch.setattr(size_cells, "ROOT", tmp_path)
    with pytest.raises(RuntimeError):
        size_cells.rewrite("ap1", section_elements(0.4e9, 0.83), 6.4)


def test_extracted_wires_sum_every_capacitor_at_a_node(tmp_path):
    netlist = tmp_path / "ap4.spice"
    netlist.write_text("* ap4, extracted\n.subckt ap4 in out vbp vtl vdd vss\nX0 a x h h sg13_lv_pmos w=1u l=0.13u\n"
                       "Cw0 a b 6e-15\nCw1 a h 2e-14\nCw2 in vss 5e-15\nCw3 x vss 1e-15\n.ends\n")
    assert size_cells.extracted_wires(netlist) == pytest.approx((1e-15, 26e-15, 6e-15, 0.0, 5e-15))


def test_read_cell_gives_the_netlist_values():
    p = size_cells.read_cell("ap4")
    text = (size_cells.ROOT / "design" / "ap4.sp").read_text()
    assert f"Xgm1 x a h vss gm_neg k={p['k1']:.4g}" in text
    assert set(p) == set(size_cells.NAMES)
    assert 40e-15 < p["c_a"] < 80e-15
