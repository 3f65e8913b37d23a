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
    # The highest output after the minimum is the release's peak
    assert figures["step_peak_v"] == pytest.approx(1.5 + OVERSHOOT_MV / 1e3,
                                                   abs=1e-4)
    # The output climbs straight back from its minimum: no second dip
    assert figures["second_dip_mv"] == 0
    assert "step_input_peak_ma" not in figures


def test_band_option(cases, cli):
    result = cli("step.py", cases / "step_two_exp.txt", *EDGES,
                 "--band", 0.01)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["undershoot_mv", "settle_us",
                                    "overshoot_mv", "step_peak_v",
                                    "second_dip_mv"]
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


# Straight-line steps (tests/cases/generate.py): 1.5 V at light load, a
# 100 mV minimum at 1.2 us after a kick to 1.57 V at 1.05 us; a ring at
# 1.6 us and the release's peak at 5.3 us, the larger first or last; the
# input spikes at 1.15 us and bumps at 1.8 us, to 4.2 and 3.6 mA or 3.6 and
# 4.2 mA
LINE_EDGES = ["--rise", 1e-6, 1.1e-6, "--fall", 5e-6, 5.1e-6]


@pytest.mark.parametrize("name, peak, overshoot_mv", [
    ("step_peak_first.txt", 1.555, 40),
    ("step_peak_last.txt", 1.545, 45),
])
def test_peak_after_the_minimum(cases, cli, name, peak, overshoot_mv):
    # The kick before the minimum stands higher and must not count
    figures, notes = step.measure(cases / name, (1e-6, 1.1e-6),
                                  (5e-6, 5.1e-6), input_column="i_in")
    assert figures["step_peak_v"] == pytest.approx(peak, abs=1e-6)
    assert figures["undershoot_mv"] == pytest.approx(100, abs=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(overshoot_mv, abs=1e-3)
    assert figures["step_input_peak_ma"] == pytest.approx(4.2, abs=1e-6)
    # After the ring the output settles 2 mV below light load
    assert figures["second_dip_mv"] == pytest.approx(2, abs=1e-3)
    assert notes == []
    result = cli("step.py", cases / name, *LINE_EDGES, "--input", "i_in")
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["undershoot_mv", "settle_us",
                                    "overshoot_mv", "step_peak_v",
                                    "step_input_peak_ma", "second_dip_mv"]
    assert result.figures == pytest.approx(figures, abs=1e-5)


def test_input_peak_is_drawn_current_in_ma():
    # 1 mA drawn everywhere but a 5 mA peak at 3 us; a larger current fed
    # back into the supply (negative) is not a peak
    time = np.linspace(0, 10e-6, 101)
    current = np.full_like(time, 1e-3)
    current[30] = 5e-3
    current[60] = -8e-3
    figures, _ = step.step_response(time, np.full_like(time, 1.5),
                                    (1e-6, 2e-6), (5e-6, 6e-6), 0.005,
                                    current)
    assert figures["step_input_peak_ma"] == pytest.approx(5, abs=1e-9)


@pytest.mark.parametrize("name", ["step_dip_first.txt", "step_dip_last.txt"])
def test_second_dip(cases, cli, name):
    # Minimum 1.38 V, so the output is back at 1.44 V; the wiggle from
    # 1.42 V to 1.41 V comes before that and does not count. Then dips of
    # 40 and 25 mV, in either order, below the light-load 1.5 V
    figures, notes = step.measure(cases / name, (1e-6, 1.1e-6),
                                  (5e-6, 5.1e-6))
    assert figures["undershoot_mv"] == pytest.approx(120, abs=1e-3)
    assert figures["second_dip_mv"] == pytest.approx(40, abs=1e-3)
    assert figures["step_peak_v"] == pytest.approx(1.51, abs=1e-6)
    assert notes == []
    result = cli("step.py", cases / name, *LINE_EDGES)
    assert result.returncode == 0, result.stderr
    assert result.figures["second_dip_mv"] == pytest.approx(40, abs=1e-3)


def test_second_dip_when_the_output_never_comes_back():
    # 100 mV down at 2 us and back only to 1.44 V before the fall, short of
    # 1.45 V
    time = np.linspace(0, 10e-6, 1001)
    v_out = np.interp(time, [0, 1e-6, 2e-6, 3e-6, 5e-6, 6e-6, 10e-6],
                      [1.5, 1.5, 1.4, 1.44, 1.44, 1.5, 1.5])
    figures, notes = step.step_response(time, v_out, (1e-6, 1.1e-6),
                                        (5e-6, 5.1e-6))
    assert figures["undershoot_mv"] == pytest.approx(100, abs=1e-6)
    assert figures["second_dip_mv"] == 0
    assert "never comes back" in notes[0]


@pytest.mark.parametrize("edges", [
    ["--rise", 1.1e-6, 1e-6, "--fall", 5e-6, 5.1e-6],
    ["--rise", 1e-6, 1.1e-6, "--fall", 5.1e-6, 5e-6],
    ["--rise", 5e-6, 5.1e-6, "--fall", 1e-6, 1.1e-6],
])
def test_swapped_edges_fail(cases, cli, fails, edges):
    fails(cli("step.py", cases / "step_peak_first.txt", *edges,
              "--input", "i_in"))


@pytest.mark.parametrize("name, column", [
    ("step_two_exp.txt", "i_in"),
    ("step_peak_first.txt", "i_vdd"),
    ("step_peak_first.txt", "v_out"),
    ("step_input_garbled.txt", "i_in"),
])
def test_bad_input_current_fails(cases, cli, fails, name, column):
    with pytest.raises(MeasureError):
        step.measure(cases / name, (1e-6, 1.1e-6), (2e-6, 2.1e-6),
                     input_column=column)
    fails(cli("step.py", cases / name, *LINE_EDGES, "--input", column))


def test_input_current_of_another_length_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasureError, match="input currents"):
        step.step_response(time, np.full_like(time, 1.5), (1e-6, 2e-6),
                           (5e-6, 6e-6), 0.005, np.ones(10))
