"""Known answers for the figures that the benches compute from simulated data.

Each case has a value that a factor of 2 or a swapped sign would miss.
"""

import numpy as np
import pytest

from analysis import groupdelay, wrdata
import slope
import top_post

F = np.linspace(0.1e9, 0.7e9, 601)


def from_delay(f, tau):
    w = 2 * np.pi * f
    phase = -np.concatenate([[0.0], np.cumsum(0.5 * (tau[1:] + tau[:-1]) * np.diff(w))])
    return np.exp(1j * phase)


# SWING

@pytest.mark.parametrize("slope_ns_per_ghz", [2.0, -1.5])
def test_swing_of_a_delay_ramp(slope_ns_per_ghz):
    tau = 1e-9 + slope_ns_per_ghz * 1e-18 * F
    figures = groupdelay.band_figures(F, from_delay(F, tau))
    assert figures["swing_ns"] == pytest.approx(0.45 * slope_ns_per_ghz, rel=1e-3)
    assert figures["slope_ns_per_ghz"] == pytest.approx(slope_ns_per_ghz, rel=1e-3)


# RISE OF THE TOP BENCH

def bursts(time, delay_low, delay_high):
    def one(carrier, centre, delay):
        tri = np.clip(1 - np.abs(time - centre - delay) / 50e-9, 0, None)
        return 0.05 * tri * np.sin(2 * np.pi * carrier * (time - centre - delay))
    signal_in = one(0.15e9, 4.0e-6, 0) + one(0.6e9, 4.25e-6, 0)
    signal_out = 0.6 + one(0.15e9, 4.0e-6, delay_low) + one(0.6e9, 4.25e-6, delay_high)
    return signal_in, signal_out


@pytest.mark.parametrize("delay_low, delay_high", [(1.0e-9, 3.3e-9), (3.3e-9, 1.0e-9)])
def test_rise_is_high_burst_less_low_burst(delay_low, delay_high):
    time = np.linspace(3.8e-6, 4.4e-6, 240001)
    signal_in, signal_out = bursts(time, delay_low, delay_high)
    delays, difference = top_post.rise(time, signal_in, signal_out)
    assert delays["0.15"] == pytest.approx(delay_low, abs=10e-12)
    assert delays["0.6"] == pytest.approx(delay_high, abs=10e-12)
    assert difference == pytest.approx(delay_high - delay_low, abs=20e-12)


def test_rise_without_an_output_burst_fails():
    time = np.linspace(3.8e-6, 4.4e-6, 240001)
    signal_in, _ = bursts(time, 0, 0)
    with pytest.raises(ValueError):
        top_post.rise(time, signal_in, np.full(len(time), 0.6))


# SLOPE STEPS

def test_slope_steps_in_percent():
    up, down = slope.steps(4.0, 4.3, 3.6)
    assert up == pytest.approx(7.5)
    assert down == pytest.approx(10.0)


def test_slope_steps_swapped_pins_read_negative():
    up, down = slope.steps(4.0, 3.6, 4.3)
    assert up == pytest.approx(-10.0)
    assert down == pytest.approx(-7.5)


def test_slope_steps_need_a_positive_nominal():
    with pytest.raises(ValueError):
        slope.steps(-4.0, 4.3, 3.6)


# TABLES

@pytest.mark.parametrize("bad", ["nan", "inf", "-inf"])
def test_table_with_a_value_that_is_not_finite_fails(tmp_path, bad):
    path = tmp_path / "ac.txt"
    path.write_text(f"frequency v(a)\n1e8 1\n2e8 {bad}\n3e8 1\n")
    with pytest.raises(wrdata.TableError):
        wrdata.read(path)
