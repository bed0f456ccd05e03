import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossing_tables", ROOT / "crossings" / "tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def write_run(runs, bench, corner, outer, printed, name="run.log"):
    (runs / f"{bench}.{corner}.log").write_text(outer)
    folder = runs / f"{bench}.{corner}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / name).write_text(printed)


def test_run_figures_and_verdicts(tmp_path):
    write_run(tmp_path, "vref", "ss_bcs",
              "vref ss_bcs: pm_deg=59.1\n"
              "row vref_stability, missed on the schematic: 59.1 deg (at least 60) at ss_bcs\n"
              "row startup, met on the schematic: 0.1 % (at most 2) at typ\n"
              "exit = 1\nseconds = 9\n",
              "noise\nrout_ohm = 80.5\npm_deg = 61.0\npm_deg = 59.1\n")
    run = tables.read_run(tmp_path, "vref", "ss_bcs")
    assert run["exit"] == 1 and run["seconds"] == 9
    assert run["figures"] == {"rout_ohm": 80.5, "pm_deg": 59.1}
    assert run["rows"] == {"vref_stability": "missed on the schematic"}
    assert tables.judge(run, "pm_deg", "row", "vref_stability") == ("59.1", False)
    assert tables.judge(run, "rout_ohm", "max", 71.6) == ("80.5", False)
    assert tables.judge(run, "missing", "max", 1) == ("no figure", False)
    assert tables.judge(run, "missing", "none", None) == ("no figure", None)


@pytest.mark.parametrize("kind, limit, low, high", [
    ("max", 0.1, True, False),
    ("min", 0.1, False, True),
    ("above", 0.1, False, True),
    ("abs", 0.1, True, False),
])
def test_limits_both_sides(kind, limit, low, high):
    run = {"figures": {"a": 0.05, "b": 0.2}, "rows": {}}
    assert tables.judge(run, "a", kind, limit)[1] is low
    assert tables.judge(run, "b", kind, limit)[1] is high


def test_negative_figure_against_abs():
    run = {"figures": {"a": -0.6}, "rows": {}}
    assert tables.judge(run, "a", "abs", 0.5)[1] is False
    assert tables.judge(run, "a", "max", 0.5)[1] is True


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(tables.RunError):
        tables.read_run(tmp_path, "cmp", "sf")
    write_run(tmp_path, "cmp", "sf", "cmp sf: offset_mv=0.1\n", "offset_mv = 0.1\n")
    with pytest.raises(tables.RunError):
        tables.read_run(tmp_path, "cmp", "sf")


def test_document_without_block_fails():
    with pytest.raises(tables.RunError):
        tables.replace_block("Crossing runs\n=============\n", "table")
    text = f"head\n{tables.BEGIN}\nold\n{tables.END}\ntail\n"
    assert tables.replace_block(text, "new") == "head\nnew\ntail\n"


def test_runs_without_their_job_count_fail(tmp_path):
    (tmp_path / "commit").write_text("abc1234\n")
    with pytest.raises(tables.RunError, match="jobs"):
        tables.generate(tmp_path)
    (tmp_path / "jobs").write_text("two\n")
    with pytest.raises(tables.RunError, match="jobs"):
        tables.generate(tmp_path)


def test_limit_from_another_figure():
    run = {"figures": {"rout_ohm": 80.5, "rout_max_ohm": 65.4}, "rows": {}}
    assert tables.judge(run, "rout_ohm", "max_figure", "rout_max_ohm") == ("80.5", False)
    run["figures"]["rout_ohm"] = 40.0
    assert tables.judge(run, "rout_ohm", "max_figure", "rout_max_ohm") == ("40", True)
    del run["figures"]["rout_max_ohm"]
    assert tables.judge(run, "rout_ohm", "max_figure", "rout_max_ohm")[1] is False
