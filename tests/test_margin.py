# ---------------------------------------------------------------------------
# test_margin.py  Tests of the loop margin script
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

import margin
from wrdata import MeasureError


def two_pole_crossing(gain, first, second):
    """Unity crossing and margin of gain/((1+s/p1)(1+s/p2)), closed form."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = math.atan(crossing / first) + math.atan(crossing / second)
    return crossing, 180 - math.degrees(phase)


def three_pole_crossing(gain, corners):
    """Unity crossing and margin of a three-pole loop, by bisection."""
    def magnitude(f):
        return gain / math.prod(math.hypot(1, f / p) for p in corners)
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    phase = sum(math.atan(low / p) for p in corners)
    return low, 180 - math.degrees(phase)


def test_two_pole_loop(cases, cli):
    # 1000/((1 + s/(2 pi 100 Hz))(1 + s/(2 pi 200 kHz))), AG = 50 at DC
    figures, notes = margin.measure(cases / "margin_two_pole.txt")
    crossing, expected = two_pole_crossing(1000, 100, 2e5)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["ugb_hz"] == pytest.approx(crossing, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert figures["ag_dc_db"] == pytest.approx(20 * math.log10(50), abs=0.01)
    assert notes == []
    result = cli("margin.py", cases / "margin_two_pole.txt")
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx(figures, rel=1e-5)
    assert list(result.figures) == ["dc_gain_db", "pm_deg", "ugb_hz",
                                    "ag_dc_db"]


def test_phase_past_minus_180_is_unwrapped(cases):
    figures, _ = margin.measure(cases / "margin_three_pole.txt")
    crossing, expected = three_pole_crossing(1000, (1e3, 1e4, 1e5))
    assert expected < 0
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["ugb_hz"] == pytest.approx(crossing, rel=0.01)
    assert "ag_dc_db" not in figures


def test_phase_lead_is_folded_down(cases):
    # 1000/(1 - s/p)^2 crosses near 31.6 kHz with +176.4 deg of phase:
    # 180 + phase is 356.4 deg, which must read as -3.6 deg, not pass
    figures, _ = margin.measure(cases / "margin_right_half_plane.txt")
    crossing = 1e3 * math.sqrt(1000 - 1)
    phase = 2 * math.degrees(math.atan(crossing / 1e3))
    assert figures["pm_deg"] == pytest.approx(phase - 180, abs=0.5)
    assert figures["pm_deg"] < 0
    assert figures["ugb_hz"] == pytest.approx(crossing, rel=0.01)


@pytest.mark.parametrize("name, crossing", [
    ("margin_worst_first.txt", 10 ** (8 / 3)),
    ("margin_worst_last.txt", 10 ** (17 / 3)),
])
def test_worst_of_two_crossings(cases, cli, name, crossing):
    # 30 deg at one crossing, 80 deg at the other
    figures, notes = margin.measure(cases / name)
    assert figures["pm_deg"] == pytest.approx(30, abs=1e-3)
    assert figures["ugb_hz"] == pytest.approx(crossing, rel=1e-5)
    assert figures["dc_gain_db"] == pytest.approx(-10, abs=1e-4)
    assert "2 unity-gain crossings" in notes[0]
    assert cli("margin.py", cases / name).figures["pm_deg"] == 30


def test_no_crossing_gives_180_and_a_note(cases, cli):
    result = cli("margin.py", cases / "margin_no_crossing.txt")
    assert result.returncode == 0
    assert result.figures == {"dc_gain_db": pytest.approx(-6.02, abs=0.01),
                              "pm_deg": 180}
    assert "note: |T| stays below 1" in result.stdout


@pytest.mark.parametrize("name, words", [
    ("margin_open_end.txt", "stops too early"),
    ("margin_positive_feedback.txt", "positive feedback"),
    ("ac_repeated_frequency.txt", "not strictly increasing"),
])
def test_unusable_sweeps_fail(cases, cli, fails, name, words):
    with pytest.raises(MeasureError, match=words):
        margin.measure(cases / name)
    fails(cli("margin.py", cases / name))


@pytest.mark.parametrize("name", ["absent.txt", "ac_missing_im.txt",
                                  "ac_garbled.txt"])
def test_bad_input_fails(cases, cli, fails, name):
    with pytest.raises(MeasureError):
        margin.measure(cases / name)
    fails(cli("margin.py", cases / name))


def test_single_point_fails():
    with pytest.raises(MeasureError, match="at least 2"):
        margin.loop_margins(np.array([1.0]), np.array([0.5 + 0j]))


# --break: one loop broken at two places, the worse of the two judged
def single(cases, cli, name):
    result = cli("margin.py", cases / name)
    assert result.returncode == 0, result.stderr
    return result.figures


def break_arguments(cases, order):
    return [item for name, path in order
            for item in ("--break", name, cases / path)]


@pytest.mark.parametrize("order", [
    [("gate", "margin_three_pole.txt"), ("vsns", "margin_two_pole_40db.txt")],
    [("vsns", "margin_two_pole_40db.txt"), ("gate", "margin_three_pole.txt")],
])
def test_break_takes_the_worse_of_two(cases, cli, order):
    # three_pole: margin below 0 with 60 dB; two_pole_40db: 87.7 deg, 40 dB
    three = single(cases, cli, "margin_three_pole.txt")
    low = single(cases, cli, "margin_two_pole_40db.txt")
    result = cli("margin.py", *break_arguments(cases, order))
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["pm_deg"] == three["pm_deg"] < 0
    assert figures["ugb_hz"] == three["ugb_hz"]
    assert figures["dc_gain_db"] == low["dc_gain_db"]
    assert figures["dc_gain_db"] == pytest.approx(40, abs=0.01)
    # each break's own figures, under its prefix
    assert {key: value for key, value in figures.items()
            if key.startswith("gate_")} == {f"gate_{key}": value
                                            for key, value in three.items()}
    assert {key: value for key, value in figures.items()
            if key.startswith("vsns_")} == {f"vsns_{key}": value
                                            for key, value in low.items()}
    assert len(figures) == 3 + len(three) + len(low)
    assert "note: pm_deg from the gate break, dc_gain_db from the vsns break" \
        in result.stdout
    assert "not judged" not in result.stdout


@pytest.mark.parametrize("order", [
    [("gate", "margin_two_pole.txt"), ("vsns", "margin_two_pole_40db.txt")],
    [("vsns", "margin_two_pole_40db.txt"), ("gate", "margin_two_pole.txt")],
])
def test_break_keeps_the_control_gain_of_its_one_break(cases, cli, order):
    # two_pole: 65.5 deg, 60 dB and AG of 50; two_pole_40db: 87.7 deg, 40 dB
    plain = single(cases, cli, "margin_two_pole.txt")
    result = cli("margin.py", *break_arguments(cases, order))
    assert result.returncode == 0, result.stderr
    assert list(result.figures)[:4] == ["dc_gain_db", "pm_deg", "ugb_hz",
                                        "ag_dc_db"]
    assert result.figures["ag_dc_db"] == plain["ag_dc_db"]
    assert result.figures["pm_deg"] == plain["pm_deg"]
    assert result.figures["pm_deg"] == pytest.approx(
        two_pole_crossing(1000, 100, 2e5)[1], abs=0.3)
    assert result.figures["dc_gain_db"] == pytest.approx(40, abs=0.01)
    assert result.figures["gate_pm_deg"] == plain["pm_deg"]
    assert "gate_ag_dc_db" not in result.figures


# A second loop closed around the output without crossing a break: that
# break's |T| is below one at DC while the other's is above, so only the
# break that every loop passes is judged
@pytest.mark.parametrize("values, judged", [
    ({"gate": 0.5, "vsns": 100.0}, ["vsns"]),
    ({"vsns": 100.0, "gate": 0.5}, ["vsns"]),
    ({"gate": 0.5, "vsns": 0.9}, ["gate", "vsns"]),
    ({"gate": 2.0, "vsns": 100.0}, ["gate", "vsns"]),
    ({"gate": 1.0, "vsns": 100.0}, ["gate", "vsns"]),
    ({"a": 0.5, "b": 3.0, "c": 0.2}, ["b"]),
])
def test_every_loop_rule(values, judged):
    assert margin.every_loop(values) == judged


@pytest.mark.parametrize("order", [
    [("gate", "margin_inner_loop.txt"), ("vsns", "margin_two_pole_40db.txt")],
    [("vsns", "margin_two_pole_40db.txt"), ("gate", "margin_inner_loop.txt")],
])
def test_break_inside_a_second_loop_is_printed_not_judged(cases, cli, order):
    # inner_loop: 1000/2001 at DC, read alone as -121 deg at 17 Hz;
    # two_pole_40db: 100 at DC, 87.7 deg
    inner = single(cases, cli, "margin_inner_loop.txt")
    crossing, expected = two_pole_crossing(100, 100, 2e5)
    assert inner["pm_deg"] < -100
    at_1hz = (1000 / ((1 + 1j / 1e3) * (1 + 1j / 1e6))
              / (1 + 2000 / (1 + 1j / 10)))
    assert inner["dc_gain_db"] == pytest.approx(20 * math.log10(abs(at_1hz)),
                                                abs=0.01)
    result = cli("margin.py", *break_arguments(cases, order))
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["ugb_hz"] == pytest.approx(crossing, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(40, abs=0.01)
    assert {key: value for key, value in figures.items()
            if key.startswith("gate_")} == {f"gate_{key}": value
                                            for key, value in inner.items()}
    assert "note: pm_deg from the vsns break, dc_gain_db from the vsns " \
        "break" in result.stdout
    assert "note: gate break not judged: |T| at DC is 0.5" in result.stdout


@pytest.mark.parametrize("order", [
    [("gate", "margin_inner_loop.txt"), ("vsns", "margin_three_pole.txt")],
    [("vsns", "margin_three_pole.txt"), ("gate", "margin_inner_loop.txt")],
])
def test_unstable_loop_at_the_judged_break_still_fails_the_row(cases, cli,
                                                              order):
    # three_pole passes every loop and has a margin below 0 deg
    three = single(cases, cli, "margin_three_pole.txt")
    result = cli("margin.py", *break_arguments(cases, order))
    assert result.returncode == 0, result.stderr
    assert result.figures["pm_deg"] == three["pm_deg"] < 0
    assert result.figures["dc_gain_db"] == three["dc_gain_db"]


@pytest.mark.parametrize("order", [
    [("gate", "margin_inner_loop.txt"), ("vsns", "margin_no_crossing.txt")],
    [("vsns", "margin_no_crossing.txt"), ("gate", "margin_inner_loop.txt")],
])
def test_with_no_break_above_one_every_break_is_judged(cases, cli, order):
    # no_crossing: 0.5 at DC and 180 deg; inner_loop: 0.5 at DC, -121 deg
    inner = single(cases, cli, "margin_inner_loop.txt")
    result = cli("margin.py", *break_arguments(cases, order))
    assert result.returncode == 0, result.stderr
    assert result.figures["pm_deg"] == inner["pm_deg"] < 0
    assert result.figures["dc_gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert "not judged" not in result.stdout


@pytest.mark.parametrize("order", [
    [("gate", "margin_inner_negative.txt"),
     ("vsns", "margin_two_pole_40db.txt")],
    [("vsns", "margin_two_pole_40db.txt"),
     ("gate", "margin_inner_negative.txt")],
])
def test_negative_break_inside_a_second_loop_is_printed(cases, cli, fails,
                                                        order):
    # T = -0.5 at DC: alone it is positive feedback and fails
    fails(cli("margin.py", cases / "margin_inner_negative.txt"))
    result = cli("margin.py", *break_arguments(cases, order))
    assert result.returncode == 0, result.stderr
    assert result.figures["pm_deg"] == pytest.approx(
        two_pole_crossing(100, 100, 2e5)[1], abs=0.3)
    assert result.figures["gate_dc_gain_db"] == pytest.approx(-6.02,
                                                               abs=0.01)
    assert result.figures["gate_pm_deg"] == 180
    assert "note: gate break: T has phase 180.0 deg at 1 Hz" in result.stdout


@pytest.mark.parametrize("bad_first", [True, False])
def test_a_break_not_judged_that_cannot_be_read_fails(cases, cli, fails,
                                                      bad_first):
    breaks = [["--break", "gate", cases / "margin_inner_open_end.txt"],
              ["--break", "vsns", cases / "margin_two_pole_40db.txt"]]
    if not bad_first:
        breaks.reverse()
    fails(cli("margin.py", *breaks[0], *breaks[1]))


@pytest.mark.parametrize("bad", ["margin_positive_feedback.txt",
                                 "margin_open_end.txt", "ac_garbled.txt",
                                 "ac_missing_im.txt", "no_such_file.txt"])
@pytest.mark.parametrize("bad_first", [True, False])
def test_a_break_that_fails_fails_the_run(cases, cli, fails, bad,
                                          bad_first):
    breaks = [["--break", "vsns", cases / bad],
              ["--break", "gate", cases / "margin_two_pole.txt"]]
    if not bad_first:
        breaks.reverse()
    fails(cli("margin.py", *breaks[0], *breaks[1]))


@pytest.mark.parametrize("arguments", [
    ["--break", "gate", "margin_two_pole.txt",
     "--break", "gate", "margin_worst_first.txt"],
    ["--break", "Gate", "margin_two_pole.txt",
     "--break", "vsns", "margin_worst_first.txt"],
    ["--break", "1st", "margin_two_pole.txt",
     "--break", "vsns", "margin_worst_first.txt"],
    ["--break", "vs-ns", "margin_two_pole.txt",
     "--break", "gate", "margin_worst_first.txt"],
    ["--break", "gate", "margin_two_pole.txt"],
    ["--break", "gate"],
    ["margin_worst_first.txt", "--break", "gate", "margin_two_pole.txt",
     "--break", "vsns", "margin_three_pole.txt"],
    [],
    # AG from both breaks
    ["--break", "gate", "margin_two_pole.txt",
     "--break", "vsns", "margin_two_pole.txt"],
])
def test_bad_break_requests_fail(cases, cli, fails, arguments):
    fails(cli("margin.py", *[cases / item if item.endswith(".txt") else item
                             for item in arguments]))
