"""Runs shared between the benches of one signoff run: the key, the scope, the copy."""

import pathlib

import pytest

import spice


@pytest.fixture
def setting(tmp_path, monkeypatch):
    """A signoff-like run of two benches at one corner, with header, netlist and init files."""
    out = tmp_path / "out"
    files = {}
    for name, text in {"header.spice": "* typ\n.temp 27\n", "cells.spice": "* The cells of bench filt\n.subckt a x\n.ends\n",
                       ".spiceinit": "set num_threads=1\n"}.items():
        path = tmp_path / name
        path.write_text(text)
        files[name] = path
    pdk = tmp_path / "pdk"
    cells = pdk / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    cells.mkdir(parents=True)
    (cells / "sg13g2_stdcell.spice").write_text(".subckt inv a y\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(files["header.spice"]))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(files["cells.spice"]))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(pdk))

    def bench(name):
        where = out / "spec" / name / "typ"
        where.mkdir(parents=True, exist_ok=True)
        monkeypatch.setenv("SIGNOFF_DIR", str(where))
        return where

    return files, bench


def test_key_ignores_comments_only(setting):
    files, bench = setting
    bench("filt")
    key = spice.run_key("tran 1n 10n\n")
    files["cells.spice"].write_text("* The cells of bench env\n.subckt a x\n.ends\n")
    assert spice.run_key("tran 1n 10n\n") == key
    files["cells.spice"].write_text("* The cells of bench env\n.subckt a y\n.ends\n")
    assert spice.run_key("tran 1n 10n\n") != key
    assert spice.run_key("tran 1n 20n\n") != spice.run_key("tran 1n 10n\n")


def test_key_follows_the_corner(setting):
    files, bench = setting
    bench("filt")
    key = spice.run_key("tran 1n 10n\n")
    files["header.spice"].write_text("* typ sample 3\n.temp 27\n.option seed=3\n")
    assert spice.run_key("tran 1n 10n\n") != key


def test_second_bench_takes_the_first_run(setting, monkeypatch):
    _, bench = setting
    calls = []

    def run(name, body, expect=(), title=None, stop_figure=None):
        where = spice.folder()
        calls.append(where)
        (where / f"{name}.log").write_text("code = 21\n")
        return {"code": 21.0}

    monkeypatch.setattr(spice, "run", run)
    first = bench("cal")
    assert spice.run_shared("cal_loop", "tran 1n 10n\n", expect=("code",)) == {"code": 21.0}
    second = bench("slope")
    assert spice.run_shared("cal_loop_00", "tran 1n 10n\n", expect=("code",)) == {"code": 21.0}
    assert calls == [first]
    assert (second / "cal_loop_00.log").read_text() == "code = 21\n"
    assert str(first) in (second / "cal_loop_00.shared").read_text()
    spice.run_shared("cal_loop", "tran 1n 20n\n")
    assert len(calls) == 2


def test_outside_signoff_layout_nothing_is_shared(setting, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "scratch"))
    calls = []
    monkeypatch.setattr(spice, "run", lambda name, body, *args, **kwargs: calls.append(name) or {"code": 1.0})
    spice.run_shared("cal_loop", "tran 1n 10n\n")
    spice.run_shared("cal_loop", "tran 1n 10n\n")
    assert calls == ["cal_loop", "cal_loop"]


def test_a_missing_figure_in_the_shared_run_fails(setting, monkeypatch):
    _, bench = setting
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: {"code": 21.0})
    bench("cal")
    spice.run_shared("cal_loop", "tran 1n 10n\n")
    bench("env")
    with pytest.raises(spice.SimulationError):
        spice.run_shared("cal_loop", "tran 1n 10n\n", expect=("cal_cycles",))


def test_calibration_deck_takes_the_logic_of_the_whole_circuit():
    import calibration
    block = calibration.logic()
    top = (spice.ROOT / "benches" / "top.sp").read_text()
    assert block in top
    assert '.model sar d_cosim' in block and block.count("\nA") == 3
    body = calibration.LOGIC.format(logic=block, t_clock=0, high=0, period=0, t_release=0, t_edge=0, t_step=0,
                                    t_stop=0, done_level=0, p="p", n="n", vcm="v", vtl="t", t_settled=0)
    assert block in body


def test_reset_state_holds_only_nodes_of_the_logic_block():
    import re
    import calibration
    block = calibration.logic()
    line = next(line for line in calibration.LOGIC.splitlines() if line.startswith(".ic "))
    nodes = re.findall(r"v\((\w+)\)", line)
    assert nodes
    for node in nodes:
        assert re.search(rf"\s{node}(\s|\])", block), node
