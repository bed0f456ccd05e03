"""The runner's reading of an ngspice log: figures, and the lines that void a run."""

import spice

STOPPED = """\
tran simulation interrupted
t_end               =  1.388140e-06
cal_cycles = 33.7773
"""


def test_figures_are_read():
    figures, problems = spice.read_log("cal_cycles = 33.7773\nrise_ns = -5.7e-1\n")
    assert figures == {"cal_cycles": 33.7773, "rise_ns": -0.57}
    assert problems == []


def test_own_stop_is_accepted_with_its_measure():
    figures, problems = spice.read_log(STOPPED, stop_figure="t_end")
    assert problems == []
    assert figures["t_end"] == 1.38814e-06


def test_stop_without_its_measure_voids_the_run():
    _, problems = spice.read_log(STOPPED.replace("t_end ", "t_other "), stop_figure="t_end")
    assert problems == ["tran simulation interrupted"]


def test_stop_voids_a_deck_that_names_none():
    _, problems = spice.read_log(STOPPED)
    assert problems == ["tran simulation interrupted"]


def test_second_interruption_voids_the_run():
    _, problems = spice.read_log(STOPPED + "tran simulation interrupted\n", stop_figure="t_end")
    assert len(problems) == 2


def test_errors_void_the_run_whatever_the_stop():
    _, problems = spice.read_log(STOPPED + "Error: no such vector\n", stop_figure="t_end")
    assert problems == ["Error: no such vector"]


def test_messages_void_the_run_but_give_no_figures():
    figures, problems = spice.read_log("cal_cycles = 33.7\n", messages="Error: singular matrix\nrise_ns = 1\n")
    assert problems == ["Error: singular matrix"]
    assert figures == {"cal_cycles": 33.7}


def test_stop_in_messages_is_accepted_with_its_measure():
    _, problems = spice.read_log("t_end = 1e-06\n", stop_figure="t_end", messages="tran simulation interrupted\n")
    assert problems == []
