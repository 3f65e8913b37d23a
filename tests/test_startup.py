# ---------------------------------------------------------------------------
# test_startup.py  Tests of the start-up script
# ---------------------------------------------------------------------------
import math

import pytest

import startup
from wrdata import MeasureError

# Output: 0 until 2 us, straight to 1.55 V at 8 us, then
# 1.5 + 0.05 exp(-(t - 8 us)/2 us); the input ramp starts at 1 us
RAMP_START = 1e-6


def settle_us(tolerance):
    """Last entry into 1.5 V +- tolerance x 1.5 V, from the ramp start."""
    return 8 + 2 * math.log(0.05 / (tolerance * 1.5)) - 1


def test_ramp_settles_on_last_entry(cases):
    figures, _ = startup.measure(cases / "startup_ramp.txt", RAMP_START)
    # The straight rise first enters the band at 7.75 us
    assert figures["settle_us"] == pytest.approx(settle_us(0.01), abs=0.01)
    assert figures["peak_v"] == pytest.approx(1.55, abs=1e-6)
    assert figures["final_v"] == pytest.approx(1.5, abs=1e-6)
    # The decay left over 35-40 us is under a microvolt
    assert figures["tail_pp_mv"] == pytest.approx(0.0, abs=1e-3)


def test_cycle_shows_in_tail(cases):
    # A 5 mV cycle from 20 us on: 10 mV peak to peak over the last 5 us,
    # inside the 1 % band, so the output still counts as settled
    figures, _ = startup.measure(cases / "startup_cycle.txt", RAMP_START)
    assert figures["tail_pp_mv"] == pytest.approx(10.0, abs=0.02)
    assert figures["settle_us"] < 12


def test_tail_before_the_cycle(cases, cli):
    # A 12 us tail reaches back to 18 us: the first crest, at 20.25 us,
    # still carries the decay, the last trough, at 29.75 us, almost none
    result = cli("startup.py", cases / "startup_cycle.txt",
                 "--ramp-start", RAMP_START, "--tail", 12e-6)
    assert result.returncode == 0, result.stderr
    decay = 50 * (math.exp(-(20.25 - 8) / 2) - math.exp(-(29.75 - 8) / 2))
    assert result.figures["tail_pp_mv"] == pytest.approx(10.0 + decay,
                                                         abs=0.005)


def test_tolerance_option(cases, cli):
    result = cli("startup.py", cases / "startup_ramp.txt",
                 "--ramp-start", RAMP_START, "--tolerance", 0.02)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["settle_us", "peak_v", "final_v",
                                    "tail_pp_mv"]
    assert result.figures["settle_us"] == pytest.approx(settle_us(0.02),
                                                        abs=0.01)


def test_output_hung_at_0v9_fails(cases, cli, fails):
    with pytest.raises(MeasureError, match="did not reach regulation"):
        startup.measure(cases / "startup_hang.txt", RAMP_START)
    fails(cli("startup.py", cases / "startup_hang.txt",
              "--ramp-start", RAMP_START))


def test_level_window_option(cases, cli):
    # The same hung output passes once 0.9 V is the expected level
    result = cli("startup.py", cases / "startup_hang.txt",
                 "--ramp-start", RAMP_START, "--low", 0.8, "--high", 1.0)
    assert result.returncode == 0, result.stderr
    assert result.figures["final_v"] == pytest.approx(0.9, abs=1e-6)
    assert result.figures["settle_us"] == pytest.approx(3.97, abs=0.01)


@pytest.mark.parametrize("options", [["--ramp-start", 41e-6], [],
                                     ["--ramp-start", 1e-6, "--tail", 0],
                                     ["--ramp-start", 1e-6, "--tail", 40e-6]])
def test_bad_options_fail(cases, cli, fails, options):
    fails(cli("startup.py", cases / "startup_ramp.txt", *options))


@pytest.mark.parametrize("name", ["absent.txt", "tran_missing.txt",
                                  "tran_garbled.txt"])
def test_bad_input_fails(cases, cli, fails, name):
    with pytest.raises(MeasureError):
        startup.measure(cases / name, RAMP_START)
    fails(cli("startup.py", cases / name, "--ramp-start", RAMP_START))
