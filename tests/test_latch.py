# ---------------------------------------------------------------------------
# test_latch.py  Tests of the hysteresis and offset script
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

import latch
import wrdata
from wrdata import MeasureError


def sweeps(cases, kind):
    up = wrdata.read_table(cases / f"latch_{kind}_up.txt", ["vd", "vo"])
    down = wrdata.read_table(cases / f"latch_{kind}_down.txt", ["vd", "vo"])
    return up["vd"], up["vo"], down["vd"], down["vo"]


def test_comparator_switching_points(cases, cli):
    # 0.05 + 0.9 tanh((vd - switch)/0.5 mV), switching at 1.375 mV going up
    # and -0.625 mV going down, each midway between 0.25 mV samples
    result = cli("latch.py", cases / "latch_comparator_up.txt",
                 cases / "latch_comparator_down.txt")
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["hysteresis_mv", "offset_mv", "gain_db"]
    assert result.figures["hysteresis_mv"] == pytest.approx(2.0, abs=1e-4)
    assert result.figures["offset_mv"] == pytest.approx(0.375, abs=1e-4)
    secant = 0.9 * 2 * math.tanh(0.125 / 0.5) / 0.25e-3
    assert result.figures["gain_db"] == pytest.approx(20 * math.log10(secant),
                                                      abs=1e-3)


def test_linear_amplifier_has_no_hysteresis(cases):
    # clip(500 (vd - 0.4 mV), -0.6 V, 0.6 V), the same curve both ways
    figures, _ = latch.switching(*sweeps(cases, "amplifier"))
    assert figures["hysteresis_mv"] == 0
    assert figures["offset_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(500), abs=1e-4)


def test_down_sweep_in_either_row_order(cases):
    vd_up, vo_up, vd_down, vo_down = sweeps(cases, "comparator")
    stored, _ = latch.switching(vd_up, vo_up, vd_down, vo_down)
    reversed_rows, _ = latch.switching(vd_up, vo_up, vd_down[::-1],
                                       vo_down[::-1])
    assert reversed_rows == stored


def test_first_crossing_in_each_direction():
    vd = np.linspace(-2e-3, 2e-3, 9)
    vo_up = np.array([-1, -1, -1, -1, -1, 1, 1, 1, 1.0])
    # Ascending rows of a down sweep that crosses 0 at 0.75, 0.25 and
    # -0.75 mV; met from the top, 0.75 mV comes first
    vo_down = np.array([-1, -1, -1, 1, 1, -1, 1, 1, 1.0])
    figures, _ = latch.switching(vd, vo_up, vd, vo_down)
    assert figures["hysteresis_mv"] == pytest.approx(0.75 - 0.25)
    assert figures["offset_mv"] == pytest.approx((0.75 + 0.25) / 2)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 / 0.5e-3))


def test_sweep_that_never_crosses_fails():
    vd = np.linspace(-2e-3, 2e-3, 9)
    with pytest.raises(MeasureError, match="down sweep"):
        latch.switching(vd, np.tanh(vd / 1e-3), vd[::-1], np.full(9, 0.5))


def test_swapped_files_fail(cases, cli, fails):
    fails(cli("latch.py", cases / "latch_comparator_down.txt",
              cases / "latch_comparator_up.txt"))


@pytest.mark.parametrize("name", ["absent.txt", "dc_missing.txt",
                                  "dc_garbled.txt"])
def test_bad_input_fails(cases, cli, fails, name):
    good = cases / "latch_amplifier_up.txt"
    with pytest.raises(MeasureError):
        latch.measure(good, cases / name)
    fails(cli("latch.py", good, cases / name))
