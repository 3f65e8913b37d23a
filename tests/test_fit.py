# ---------------------------------------------------------------------------
# test_fit.py  Tests of the model fit (model/fit.py)
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import generate_fit as case  # noqa: E402
from wrdata import MeasureError  # noqa: E402


def ac(cases, name):
    frequency, re, im = fit.table(cases / name, ["frequency", "h_re", "h_im"])
    return frequency, re + 1j * im


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, sign", [("fit_one_pole.txt", 1),
                                        ("fit_one_pole_inverting.txt", -1)])
def test_one_pole_gain_and_pole(cases, name, sign):
    gain, pole = fit.fit_one_pole(*ac(cases, name))
    assert gain == pytest.approx(sign * case.GAIN, rel=0.01)
    assert pole == pytest.approx(case.POLE, rel=0.01)


def test_two_poles_are_not_one(cases):
    with pytest.raises(fit.FitError, match="departs"):
        fit.fit_one_pole(*ac(cases, "fit_two_pole.txt"))


def test_one_pole_below_the_second_pole(cases):
    # the band the mirror fit uses: well below the second pole, one pole
    # holds and the first is found
    frequency, response = ac(cases, "fit_two_pole.txt")
    band = frequency < case.SECOND_POLE / 20
    gain, pole = fit.fit_one_pole(frequency[band], response[band])
    assert gain == pytest.approx(case.GAIN, rel=0.01)
    assert pole == pytest.approx(case.POLE, rel=0.15)


def test_device_parameters(cases):
    vgs, vds, current = fit.table(cases / "fit_device.txt",
                                  ["vgs", "vds", "id"])
    p = fit.fit_mos(vgs, vds, current, case.UT, [1e-6, 0.4, 1.5, 0.05],
                    floor=1e-9)
    i_s, vt, n, lam = case.DEVICE
    assert p[0] == pytest.approx(i_s, rel=0.03)
    assert p[1] == pytest.approx(vt, abs=0.005)
    assert p[2] == pytest.approx(n, rel=0.02)
    assert p[3] == pytest.approx(lam, rel=0.05)


def test_device_current_sign_follows_the_drain():
    # forward, off and reverse: a swapped source and drain changes sign
    p = case.DEVICE
    forward = fit.mos(0.8, 0.3, p, case.UT)
    assert forward > 0
    assert fit.mos(0.8, 0.0, p, case.UT) == pytest.approx(0, abs=1e-18)
    assert fit.mos(0.8, -0.3, p, case.UT) < 0
    assert forward == pytest.approx(case.device_current(0.8, 0.3), rel=1e-9)


def test_pair(cases):
    vfb, difference = fit.table(cases / "fit_pair.txt", ["v-sweep", "d"])
    f = fit.fit_pair(vfb, difference, case.VREF, case.UT)
    assert f["i_tail"] == pytest.approx(case.TAIL, rel=0.01)
    assert f["n_in"] == pytest.approx(case.N_IN, rel=0.01)
    assert f["vos"] == pytest.approx(case.VOS, abs=0.2e-3)


def test_pair_swapped_sign_fails(cases):
    # VSET and VC exchanged: the tail would come out negative
    vfb, difference = fit.table(cases / "fit_pair.txt", ["v-sweep", "d"])
    with pytest.raises(fit.FitError):
        fit.fit_pair(vfb, -difference, case.VREF, case.UT)


@pytest.mark.parametrize("model, circuit, expected", [
    (110.0, 100.0, 10.0), (90.0, 100.0, 10.0), (300.0, 600.0, 50.0),
    (600.0, 300.0, 100.0)])
def test_error_either_side(model, circuit, expected):
    assert fit.error_pct(model, circuit) == pytest.approx(expected)


@pytest.mark.parametrize("model, circuit", [
    (100.0, 0.0), (100.0, -5.0), (float("nan"), 100.0),
    (100.0, float("inf"))])
def test_error_without_a_circuit_figure_fails(model, circuit):
    with pytest.raises(fit.FitError):
        fit.error_pct(model, circuit)


def test_step_deck_edges(cases):
    bench = fit.Bench(cases / "fit_step_deck.sp")
    assert bench.light == pytest.approx(case.STEP["light"])
    assert bench.heavy == pytest.approx(case.STEP["heavy"])
    assert bench.rise == pytest.approx(case.STEP["rise"])
    assert bench.fall == pytest.approx(case.STEP["fall"])
    assert bench.output == "step.dat"
    assert bench.nets == ["sup", "vout", "vout", "0", "ref", "ibias"]


def test_step_deck_model_in_place_of_the_regulator(cases):
    bench = fit.Bench(cases / "fit_step_deck.sp")
    deck = bench.deck([".include corner.sp"], dut="nxldo a b c d e f m1",
                      extra=".model m1 pr_ldo")
    assert "pr_ldo\n" not in deck.replace(".model m1 pr_ldo", "")
    assert "nxldo a b c d e f m1" in deck
    assert ".include $ROOT" not in deck
    assert deck.index(".model m1") < deck.index("nxldo")
    assert "iload vout 0 pwl(0 10u" in deck


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("3m", 3e-3),
                                         ("1meg", 1e6), ("2.5k", 2.5e3),
                                         ("100n", 1e-7), ("4", 4.0),
                                         ("1e-3", 1e-3)])
def test_spice_numbers(text, value):
    assert fit.spice_number(text) == pytest.approx(value)


def test_model_card_holds_every_parameter():
    names = fit.va_parameters()
    assert len(names) > 50 and len(set(names)) == len(names)
    card = fit.model_card({name: 1.0 for name in names})
    assert card.count("\n+ ") == len(names)


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["fit_step_no_pwl.sp",
                                  "fit_step_two_rises.sp"])
def test_step_deck_without_one_step_fails(cases, name):
    with pytest.raises(fit.FitError):
        fit.Bench(cases / name)


def test_step_deck_missing_fails(cases):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.Bench(cases / "absent.sp")


@pytest.mark.parametrize("text", ["1.2.3u", "u10", "", "abc"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(fit.FitError, match="not a SPICE number"):
        fit.spice_number(text)


@pytest.mark.parametrize("name", ["fit_garbled.txt", "absent.txt",
                                  "tran_missing.txt"])
def test_bad_table_fails(cases, name):
    with pytest.raises(MeasureError):
        ac(cases, name)


def test_printed_value_missing_or_garbled_fails(cases):
    text = (cases / "fit_printed_garbled.txt").read_text()
    values = fit.printed(text, ["v(xldo.xreg.vb)"])
    assert values["v(xldo.xreg.vb)"] == [pytest.approx(1.0954695006)]
    with pytest.raises(fit.FitError, match="not a number"):
        fit.printed(text, ["v(xldo.xreg.vb)", "v(xldo.vg)"])
    with pytest.raises(fit.FitError, match="printed no v\\(xldo.vb\\)"):
        fit.printed(text, ["v(xldo.xreg.vb)", "v(xldo.vb)"])


def test_printed_complex_value():
    values = fit.printed("i(v_vb) = -2.2e-15,-6.3e-04\n", ["i(v_vb)"])
    assert values["i(v_vb)"] == [complex(-2.2e-15, -6.3e-4)]


@pytest.mark.parametrize("code, log", [
    (0, "doAnalyses: TRAN:  Timestep too small; time = 1e-7\n"),
    (0, "Error: no such vector v(x)\n"),
    (0, "tran simulation(s) aborted\n"),
    (1, "Note: Simulation executed from .control section\n")])
def test_failed_simulation_fails(code, log):
    with pytest.raises(fit.FitError, match="ngspice failed"):
        fit.check_run(code, log, "here")


def test_clean_simulation_passes():
    fit.check_run(0, "Note: Simulation executed from .control section\n"
                     "Warning: singular matrix: check node x\n", "here")


def test_model_card_missing_or_unknown_parameter_fails():
    names = fit.va_parameters()
    with pytest.raises(fit.FitError, match="not fitted"):
        fit.model_card({name: 1.0 for name in names[1:]})
    with pytest.raises(fit.FitError, match="unknown"):
        fit.model_card({**{name: 1.0 for name in names}, "r_other": 1.0})
    with pytest.raises(fit.FitError, match="nan"):
        fit.model_card({**{name: 1.0 for name in names},
                        names[0]: float("nan")})


def command(*arguments, environment=None):
    env = {k: v for k, v in os.environ.items()
           if not k.startswith("SIGNOFF_")}
    env.update(environment or {})
    return subprocess.run([sys.executable,
                           os.path.join(ROOT, "model", "fit.py"),
                           *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_command_without_model_fails(tmp_path):
    result = command("--osdi", str(tmp_path / "absent.osdi"))
    assert result.returncode == 1 and result.stdout == ""
    assert "error:" in result.stderr and "no compiled model" in result.stderr


def test_command_outside_the_signoff_fails(tmp_path):
    osdi = tmp_path / "model.osdi"
    osdi.write_text("not read")
    result = command("--osdi", str(osdi))
    assert result.returncode == 1 and result.stdout == ""
    assert "SIGNOFF_TEMP is not set" in result.stderr


def test_command_with_missing_netlist_fails(tmp_path):
    osdi = tmp_path / "model.osdi"
    osdi.write_text("not read")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    result = command("--osdi", str(osdi), environment={
        "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")})
    assert result.returncode == 1 and result.stdout == ""
    assert "absent.spice: cannot read" in result.stderr
