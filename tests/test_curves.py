# ---------------------------------------------------------------------------
# test_curves.py  Tests of the datasheet curve generator, doc/curves.py
# ---------------------------------------------------------------------------
import importlib.util
import math
import subprocess
import sys

import numpy as np
import pytest
from PIL import Image

import wrdata
from conftest import ROOT
from wrdata import MeasureError

SPEC = importlib.util.spec_from_file_location("curves",
                                              ROOT / "doc" / "curves.py")
curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(curves)

CONFIG = "tests/cases/curves.toml"
FAKE = f"{sys.executable} {ROOT / 'tests' / 'cases' / 'fake_signoff.py'}"
PNGS = ["curve_step.png", "curve_loop.png", "curve_psr.png",
        "curve_startup.png"]


def generate(tmp_path, monkeypatch, mode="met", plots=()):
    """curves.main on the fake sign-off; the command lines it was given."""
    log = tmp_path / "commands.txt"
    monkeypatch.setenv("FAKE_SIGNOFF", mode)
    monkeypatch.setenv("FAKE_SIGNOFF_LOG", str(log))
    curves.main(["--out", str(tmp_path / "png"), "--runs",
                 str(tmp_path / "runs"), "--config", CONFIG,
                 "--signoff", FAKE, *plots])
    return log.read_text().splitlines()


# Decks and configurations

@pytest.mark.parametrize("text, value", [
    ("1m", 1e-3), ("100meg", 1e8), ("3e-05", 3e-5), ("10u", 1e-5),
    ("0.75", 0.75), ("2.5k", 2.5e3), ("1MEG", 1e6), ("5ns", 5e-9)])
def test_spice_numbers(text, value):
    assert curves.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_spice_number_rejects_words():
    with pytest.raises(MeasureError):
        curves.spice_number("{vdd}")


def test_last_param_wins(cases):
    params = curves.deck_params(cases / "curves_deck.sp")
    assert params["vdd"] == pytest.approx(1.65)
    assert params["iload"] == pytest.approx(3e-5)


@pytest.mark.parametrize("text, value", [
    ("{vdd}", 1.65), ("{1u + ramp}", 26e-6), ("{1u+3*ramp+10u}", 86e-6),
    ("{(1u + ramp)/2}", 13e-6), ("{ramp - 1u}", 24e-6), ("{1u - ramp}", -24e-6)])
def test_brace_expression(text, value):
    params = {"vdd": 1.65, "ramp": 25e-6}
    assert curves.brace_value(text, params, "vsup") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, words", [
    ("{vmissing}", "does not set vmissing"), ("{1u +}", "does not parse"),
    ("{1u ; 2}", "not an expression"), ("{}", "not an expression"),
    ("{ramp/0}", "divides by zero")])
def test_brace_expression_refused(text, words):
    with pytest.raises(MeasureError, match=words):
        curves.brace_value(text, {"ramp": 25e-6}, "vsup")


def test_pwl_ramp_with_the_decks_supply(cases):
    # 0 until 1 us, then to vdd = 1.65 V (the last .param) at 11 us
    points = curves.deck_pwl(cases / "curves_deck.sp", "vsup")
    values = curves.ramp_series(np.array([0.5e-6, 6e-6, 11e-6, 20e-6]),
                                points)
    assert values == pytest.approx([0, 0.825, 1.65, 1.65], abs=1e-12)


@pytest.mark.parametrize("source, words", [
    ("vbad", "vmissing"), ("vdc", "not a pwl"), ("vnone", "no source")])
def test_pwl_faults_fail(cases, source, words):
    with pytest.raises(MeasureError, match=words):
        curves.deck_pwl(cases / "curves_deck.sp", source)


def test_config_reads_its_includes():
    benches, corners = curves.read_config(CONFIG)
    assert set(benches) == {"load_step", "loop", "psr", "startup"}
    assert corners["ss_cold"]["vdd"] == 1.65


def test_post_options():
    benches, _ = curves.read_config(CONFIG)
    assert curves.post_options(benches["load_step"], "--fall", 2) == [5e-6,
                                                                      5.1e-6]
    assert curves.post_options(benches["load_step"], "--band", 1,
                               [0.005]) == [0.005]
    with pytest.raises(MeasureError, match="no --ramp-start"):
        curves.post_options(benches["load_step"], "--ramp-start", 1)
    with pytest.raises(MeasureError, match="followed by 3"):
        curves.post_options(benches["startup"], "--ramp-start", 3)


def make_run(root, name, iload):
    folder = root / "spec" / "loop" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt\n.param iload=1m\n.endc\n"
                                   f".param iload={iload}\n")
    return folder


def test_run_found_by_its_load(tmp_path):
    low = make_run(tmp_path, "tt_iload_1e-05_vdd_1.8", "1e-05")
    high = make_run(tmp_path, "tt_iload_0.003_vdd_1.8", "0.003")
    assert curves.find_run(tmp_path, "loop", 3e-3) == high
    assert curves.find_run(tmp_path, "loop", 1e-5) == low
    with pytest.raises(MeasureError, match="no run folder"):
        curves.find_run(tmp_path, "loop", 1e-3)
    with pytest.raises(MeasureError, match="2 run folders"):
        curves.find_run(tmp_path, "loop")


def test_run_found_by_its_parameters(tmp_path):
    folder = tmp_path / "spec" / "startup"
    runs = {}
    for name, extra in (("tt_iload_1e-05_vdd_1.8", ""),
                        ("tt_iload_1e-05_ramp_2.5e-05_vdd_1.8", ".param ramp=2.5e-05\n")):
        (folder / name).mkdir(parents=True)
        (folder / name / "run.sp").write_text(
            "* run at tt\n.param iload=1m ramp=10u\n.endc\n"
            f".param iload=1e-05\n{extra}")
        runs[name] = folder / name
    assert (curves.find_run(tmp_path, "startup", 1e-5, {"ramp": 10e-6})
            == runs["tt_iload_1e-05_vdd_1.8"])
    assert (curves.find_run(tmp_path, "startup", 1e-5, {"ramp": 25e-6})
            == runs["tt_iload_1e-05_ramp_2.5e-05_vdd_1.8"])
    with pytest.raises(MeasureError, match="2 run folders"):
        curves.find_run(tmp_path, "startup", 1e-5)
    with pytest.raises(MeasureError, match="no run folder"):
        curves.find_run(tmp_path, "startup", 1e-5, {"ramp": 5e-6})


# Curves with known answers

def test_loop_curve_of_two_poles(cases):
    # T = 1000 / ((1 + jf/100)(1 + jf/200k)): -3 dB and -45 deg at 100 Hz
    table = wrdata.read_table(cases / "margin_two_pole.txt",
                              ["frequency", "t_re", "t_im"])
    gain_db, phase = curves.loop_series(table["frequency"],
                                        table["t_re"] + 1j * table["t_im"])
    at = np.flatnonzero(np.isclose(table["frequency"], 100.0))[0]
    assert gain_db[at] == pytest.approx(60 - 10 * math.log10(2), abs=0.01)
    assert phase[at] == pytest.approx(-45.03, abs=0.01)
    assert phase[-1] == pytest.approx(-180, abs=1.0)


def test_psr_curve_is_positive_rejection(cases):
    # H = 0.005 at low frequency: 46 dB of rejection, not -46
    table = wrdata.read_table(cases / "psr_single_pole.txt",
                              ["frequency", "h_re", "h_im"])
    rejection = curves.psr_series(table["frequency"],
                                  table["h_re"] + 1j * table["h_im"])
    assert rejection[0] == pytest.approx(20 * math.log10(200), abs=0.01)


def test_step_windows_start_at_each_edge(cases):
    # 1.5 V at 10 uA until the rise at 1 us; the data end 3 us after the
    # fall at 5 us, so both windows run from -0.5 to 3 us
    table = wrdata.read_table(cases / "step_two_exp.txt", ["time", "v_out"])
    (t_rise, v_rise), (t_fall, v_fall) = curves.step_series(
        table["time"], table["v_out"], 1e-6, 5e-6)
    for instants in (t_rise, t_fall):
        assert instants[0] == pytest.approx(-0.5)
        assert instants[-1] == pytest.approx(3.0)
    assert np.interp(0, t_rise, v_rise) == pytest.approx(1.5, abs=1e-9)
    assert np.min(v_rise) < 1.45 and np.max(v_fall) > 1.5


def test_step_window_outside_the_data_fails(cases):
    table = wrdata.read_table(cases / "step_two_exp.txt", ["time", "v_out"])
    with pytest.raises(MeasureError, match="no window"):
        curves.step_series(table["time"], table["v_out"], 0.2e-6, 5e-6)


# The whole generator, on the fake sign-off

@pytest.mark.parametrize("mode", ["met", "missed"])
def test_every_plot_drawn(tmp_path, monkeypatch, capsys, mode):
    commands = generate(tmp_path, monkeypatch, mode)
    for name in PNGS:
        path = tmp_path / "png" / name
        assert Image.open(path).size == (800, 500)
        assert 10e3 < path.stat().st_size < 100e3
    # each corner at its own supply, the loads as asked
    assert ("sim tests/cases/curves.toml load_step --corner ss_cold "
            "--at vdd=1.65") in commands[1]
    assert commands[3].endswith("--at iload=1e-05,0.0001,0.001,0.003")
    assert len(commands) == 8
    printed = capsys.readouterr().out
    assert printed.count(curves.datetime.now(
        curves.timezone.utc).strftime("%Y-%m-%d")) >= 4
    assert "ss, 1.65 V, -20 C; load 'iload vout 0 pwl(" in printed
    assert "3 mA: tt, 1.8 V, 27 C; load iload=0.003" in printed
    assert "load 'rload vout 0 {1.5/iload}', iload=1e-05" in printed
    assert "pr_core extracted by Magic; pr_pass pr_fb schematic" in printed


@pytest.mark.parametrize("mode, words", [
    ("error", "exited 2"), ("ngspice", "timestep too small"),
    ("no_table", "cannot read"), ("garbled", "not a number")])
def test_failed_runs_leave_no_plot(tmp_path, monkeypatch, mode, words):
    with pytest.raises(MeasureError, match=words):
        generate(tmp_path, monkeypatch, mode, ["loop"])
    assert not (tmp_path / "png" / "curve_loop.png").exists()


def test_command_line_failure_is_one_line(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "doc" / "curves.py"), "--config",
         CONFIG, "--signoff", FAKE, "--out", str(tmp_path), "--runs",
         str(tmp_path / "runs"), "bode"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and "no plot bode" in lines[0]
