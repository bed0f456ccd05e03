"""Every cut of the drawn ap4 lies wholly inside both of its metals (layout/cut_landing.py)."""

import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SUMMARY = re.compile(r"^cuts checked: (\d+), not landed: (\d+)$", re.M)


def draw(script, gds):
    env = dict(os.environ, AP4_GDS=str(gds),
               KLAYOUT_PATH=str(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, check=True, timeout=300)
    assert gds.is_file()


def unlanded(gds):
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/cut_landing.py")],
                         env=dict(os.environ, CUT_GDS=str(gds)), capture_output=True, text=True,
                         check=True, timeout=300)
    summary = SUMMARY.search(run.stdout)
    assert summary, f"no summary line in:\n{run.stdout}{run.stderr}"
    lines = [line for line in run.stdout.splitlines() if " is not wholly inside " in line]
    assert len(lines) == int(summary.group(2))
    assert int(summary.group(1)) > 0
    return lines


def test_every_cut_of_ap4_is_landed(tmp_path):
    gds = tmp_path / "ap4.gds"
    draw(ROOT / "layout/ap4.py", gds)
    assert unlanded(gds) == []


def test_planted_unlanded_via_is_listed(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests/faults/ap4_unlanded_via.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    gds = tmp_path / "ap4.gds"
    draw(tmp_path / "layout/ap4.py", gds)
    assert unlanded(gds) == ["TopVia2 at (182.190, 58.000) is not wholly inside its metal below"]
