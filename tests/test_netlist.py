"""The runner's guard against subcircuits that the cell netlist defines twice."""

import spice

UNIT = """\
.subckt gm_neg in out vh vss k=1
XP out in vh vh sg13_lv_pmos w=6u l=0.25u ng=2
.ends
"""


def test_equal_copies_pass():
    assert spice.conflicting_subcircuits(UNIT + "* idac\n" + UNIT) == []


def test_copies_that_differ_are_named():
    other = UNIT.replace("w=6u", "w=7u")
    assert spice.conflicting_subcircuits(UNIT + other) == ["gm_neg"]


def test_spacing_and_case_do_not_count():
    other = UNIT.replace("XP out", "XP  out").replace(".subckt", ".SUBCKT")
    assert spice.conflicting_subcircuits(UNIT + other) == []
