# ---------------------------------------------------------------------------
# test_loop_model.py  Tests of the loop model's CTEU check
# ---------------------------------------------------------------------------
import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402

FREQUENCY = np.logspace(0, 9, 901)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def band_pass(gain, low, first, second, frequency=FREQUENCY):
    """A loop with no gain at DC: rises above low, falls past two poles."""
    s = 1j * frequency
    return gain * (s / low) / (1 + s / low) / ((1 + s / first) * (1 + s / second))


def closed_form(gain, first, second):
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first)
                              + math.atan(crossing / second)), crossing


@pytest.mark.parametrize("second", [2e5, 1e6, 5e6])
def test_last_crossing_of_two_poles(second):
    margin, crossing = loop.last_crossing(FREQUENCY, two_pole(1e3, 1e3, second))
    expected, at = closed_form(1e3, 1e3, second)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(at, rel=0.02)


def test_last_crossing_reads_the_falling_one():
    # crosses upward near 1 kHz at about 180 deg of margin, and downward
    # near 1 MHz with two poles there
    loop_gain = band_pass(10.0, 1e4, 1e6, 1e6)
    margin, crossing = loop.last_crossing(FREQUENCY, loop_gain)
    assert 1e6 < crossing < 4e6
    assert 0 < margin < 90


def test_last_crossing_sign_follows_the_phase():
    # the same magnitude with an extra 60 deg of lag loses 60 deg of margin
    plain = two_pole(1e3, 1e3, 1e6)
    lagged = plain * np.exp(-1j * math.radians(60))
    first, _ = loop.last_crossing(FREQUENCY, plain)
    second, _ = loop.last_crossing(FREQUENCY, lagged)
    assert first - second == pytest.approx(60, abs=0.5)


def test_no_crossing():
    margin, crossing = loop.last_crossing(FREQUENCY, two_pole(0.5, 1e3, 1e6))
    assert margin == 180.0 and crossing is None


def test_scaled_device_moves_currents_not_charges():
    device = {"gm": 1e-5, "gds": 1e-7, "gmbs": 2e-6, "id": 3e-7,
              "charge": {("g", "g"): 1e-15}}
    moved = loop.scaled(device, 10)
    assert moved["gm"] == pytest.approx(1e-4)
    assert moved["gds"] == pytest.approx(1e-6)
    assert moved["id"] == pytest.approx(3e-6)
    assert moved["charge"] == device["charge"]
    assert device["gm"] == 1e-5
    off = loop.scaled(device, 0.0)
    assert off["gm"] == 0 and off["gds"] == 0


@pytest.mark.parametrize("bad", [np.nan, np.inf, 0.0])
def test_garbled_loop_fails(bad):
    loop_gain = two_pole(1e3, 1e3, 1e6)
    loop_gain[300] = bad
    with pytest.raises(ValueError):
        loop.last_crossing(FREQUENCY, loop_gain)
