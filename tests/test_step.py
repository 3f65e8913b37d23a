# ---------------------------------------------------------------------------
# test_step.py  Tests of the load-step script
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

import step
from wrdata import MeasureError

EDGES = ["--rise", 1e-6, 1.1e-6, "--fall", 5e-6, 5.1e-6]

# After each edge V = base + a exp(-x/tau1) + b exp(-x/tau2): base 1.498 V,
# a = -150 mV, b = 152 mV on the rise; base 1.5 V, a = 80 mV, b = -82 mV
# on the fall
TAU1, TAU2 = 300e-9, 30e-9


def extreme(a, b):
    """Peak of a exp(-x/tau1) + b exp(-x/tau2), where its slope is zero."""
    x = math.log(-b * TAU1 / (a * TAU2)) / (1 / TAU2 - 1 / TAU1)
    return a * math.exp(-x / TAU1) + b * math.exp(-x / TAU2)


UNDERSHOOT_MV = 1e3 * (0.002 - extreme(-0.150, 0.152))
OVERSHOOT_MV = 1e3 * extreme(0.080, -0.082)


def settle_us(band):
    # The fast term is below 1e-14 V by then
    return 1e6 * TAU1 * math.log(0.150 / band)


def test_two_exponential_step(cases):
    figures, _ = step.measure(cases / "step_two_exp.txt", (1e-6, 1.1e-6),
                              (5e-6, 5.1e-6))
    assert figures["undershoot_mv"] == pytest.approx(UNDERSHOOT_MV, abs=0.1)
    assert figures["settle_us"] == pytest.approx(settle_us(0.005), abs=0.005)
    assert figures["overshoot_mv"] == pytest.approx(OVERSHOOT_MV, abs=0.1)


def test_band_option(cases, cli):
    result = cli("step.py", cases / "step_two_exp.txt", *EDGES,
                 "--band", 0.01)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["undershoot_mv", "settle_us",
                                    "overshoot_mv"]
    assert result.figures["settle_us"] == pytest.approx(settle_us(0.01),
                                                        abs=0.005)
    assert result.figures["undershoot_mv"] == pytest.approx(UNDERSHOOT_MV,
                                                            abs=0.1)


def test_already_settled_gives_zero():
    time = np.linspace(0, 10e-6, 11)
    figures, _ = step.step_response(time, 1.5 + 1e-3 * np.sin(time * 1e6),
                                    (1e-6, 2e-6), (5e-6, 6e-6))
    assert figures["settle_us"] == 0


def test_ringing_at_fall_start_never_settles():
    time = np.linspace(0, 10e-6, 1001)
    ringing = 1.5 + 0.02 * np.cos(2 * np.pi * time / 0.1e-6)
    with pytest.raises(MeasureError, match="never settles"):
        step.step_response(time, ringing, (1e-6, 2e-6), (5e-6, 6e-6))


@pytest.mark.parametrize("edges", [
    ["--rise", 5e-6, 5.1e-6, "--fall", 1e-6, 1.1e-6],
    ["--rise", 1e-6, 1.1e-6, "--fall", 7.95e-6, 8.05e-6],
])
def test_bad_edges_fail(cases, cli, fails, edges):
    fails(cli("step.py", cases / "step_two_exp.txt", *edges))


@pytest.mark.parametrize("name", ["absent.txt", "tran_missing.txt",
                                  "tran_garbled.txt"])
def test_bad_input_fails(cases, cli, fails, name):
    with pytest.raises(MeasureError):
        step.measure(cases / name, (1e-6, 1.1e-6), (2e-6, 2.1e-6))
    fails(cli("step.py", cases / name, "--rise", 1e-6, 1.1e-6,
              "--fall", 2e-6, 2.1e-6))
