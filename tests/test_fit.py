# ---------------------------------------------------------------------------
# test_fit.py  Tests of the model fit (model/fit.py)
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = Path(ROOT) / "tests" / "cases"
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import generate_fit as case  # noqa: E402
import step  # noqa: E402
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


def test_divider_halves_and_capacitance():
    current = case.VSNS / (case.R_RU + case.R_RL)
    admittance = complex(1 / case.R_RU + 1 / case.R_RL,
                         2 * np.pi * case.AC_FREQUENCY * case.C_FB)
    f = fit.divider(case.VSNS, current * case.R_RL, current, admittance,
                    case.AC_FREQUENCY)
    assert f["r_ru"] == pytest.approx(case.R_RU, rel=1e-9, abs=0)
    assert f["r_rl"] == pytest.approx(case.R_RL, rel=1e-9, abs=0)
    assert f["c_fb"] == pytest.approx(case.C_FB, rel=1e-9, abs=0)


def test_passives_from_what_the_deck_prints(cases):
    # the signs of ngspice's source currents, as the deck prints them
    assert fit.AC_FREQUENCY == case.AC_FREQUENCY
    f = fit.read_passives((cases / "fit_passives.txt").read_text(),
                          {"vsns": case.VSNS, "vddea": case.VDDEA},
                          {"vsns": case.VSNS})
    assert f["rf"] == pytest.approx(case.RF, rel=1e-6, abs=0)
    assert f["r_ru"] == pytest.approx(case.R_RU, rel=1e-6, abs=0)
    assert f["r_rl"] == pytest.approx(case.R_RL, rel=1e-6, abs=0)
    assert f["c_fb"] == pytest.approx(case.C_FB, rel=1e-6, abs=0)


def test_vfb_capacitance_from_the_core_matrix():
    # two-terminal capacitors on the ports; VFB: 9 fF to ground, 11 fF to
    # VREF, 2.4 fF to VSET; VSET: 15 fF to ground, 38 fF to VSNS
    # GE: 21 fF to ground, 5 fF to ES; ES: 8 fF to ground
    held = ["vin", "vsns", "vddea", "vref", "vfb", "vg", "vc", "vb", "xd",
            "xg", "slice", "vset", "ge", "gb", "es"]
    parts = {("vfb", None): 9e-15, ("vfb", "vref"): 11e-15,
             ("vfb", "vset"): 2.4e-15, ("vset", None): 15e-15,
             ("vset", "vsns"): 38e-15, ("ge", None): 21e-15,
             ("ge", "es"): 5e-15, ("es", None): 8e-15}
    index = {p: k for k, p in enumerate(held)}
    c = np.zeros((len(held), len(held)))
    for (a, b), value in parts.items():
        c[index[a], index[a]] += value
        if b is not None:
            c[index[b], index[b]] += value
            c[index[a], index[b]] -= value
            c[index[b], index[a]] -= value
    f = fit.core_capacitances(c, held)
    assert f["c_vfb"] == pytest.approx(22.4e-15, rel=1e-9, abs=0)
    assert f["c_m8"] == pytest.approx(38e-15, rel=1e-9, abs=0)
    # VSET's share of the coupling to VFB stays at VSET, to ground
    assert f["c_vset"] == pytest.approx(17.4e-15, rel=1e-9, abs=0)
    assert f["c_ge"] == pytest.approx(21e-15, rel=1e-9, abs=0)
    assert f["c_gees"] == pytest.approx(5e-15, rel=1e-9, abs=0)
    assert f["c_es"] == pytest.approx(8e-15, rel=1e-9, abs=0)
    assert f["c_gb"] == 0


def test_channel_capacitance_is_the_charge_slope():
    # the fit's C(Vgs) is the derivative of the model's channel charge
    vgs = np.linspace(0.1, 1.0, 10)
    step = 1e-6
    slope = (fit.channel(vgs + step, 0.5, 1.5, case.UT)
             - fit.channel(vgs - step, 0.5, 1.5, case.UT)) / (2 * step)
    assert fit.channel_capacitance(vgs, 0.5, 1.5, case.UT) == \
        pytest.approx(slope, rel=1e-6, abs=0)


def test_gate_onset(cases):
    vgs, c = fit.table(cases / "fit_gate.txt", ["vgs", "c"])
    c0, c1, vt = fit.gate_onset(vgs, c, case.GATE["n"], case.UT, "gate")
    assert c0 == pytest.approx(case.GATE["c0"], rel=0.01, abs=0)
    assert c1 == pytest.approx(case.GATE["c1"], rel=0.01, abs=0)
    assert vt == pytest.approx(case.GATE["vt"], abs=0.003)


def test_gate_with_the_device_threshold(cases):
    vgs, c = fit.table(cases / "fit_gate.txt", ["vgs", "c"])
    c0, c1 = fit.gate_capacitance(vgs, c, case.GATE["vt"], case.GATE["n"],
                                  case.UT, "gate")
    assert c0 == pytest.approx(case.GATE["c0"], rel=1e-4, abs=0)
    assert c1 == pytest.approx(case.GATE["c1"], rel=1e-4, abs=0)


def test_gate_matrices(cases):
    spans = {port: np.linspace(0.5, 1.4, case.GATE_COUNT)
             for port in case.GATE_PORTS}
    found = fit.gate_matrices((cases / "fit_gates.txt").read_text(), spans)
    assert set(found) == set(case.GATE_PORTS)
    for port, driven in case.GATE_PORTS.items():
        assert driven == fit.GATE_SWEEPS[port][0]
        voltages, matrices = found[port]
        assert list(voltages) == pytest.approx(list(spans[port]))
        for k, c in enumerate(matrices):
            for q in driven:
                for d in driven:
                    assert c[q, d] == pytest.approx(case.gate_entry(k, q, d),
                                                    rel=1e-6, abs=0)


REG = [["XCC", "VC", "VSNS", "sky130_fd_pr__cap_mim_m3_1", "m=2"],
       ["cw_cc", "VSNS", "VSS", "70f"],
       ["XCFF", "VSNS", "VFB", "sky130_fd_pr__cap_mim_m3_1", "m=1"],
       ["XRZ", "VB", "RZ", "VSS", "sky130_fd_pr__res_high_po", "l=4.1"],
       ["XCZ", "RZ", "VIN", "sky130_fd_pr__cap_mim_m3_1", "m=28"],
       ["cw_vb", "VB", "VSS", "40f"],
       ["XCE", "GE", "VSNS", "sky130_fd_pr__cap_mim_m3_1"],
       ["XRE", "GB", "GE", "VSS", "sky130_fd_pr__res_high_po", "l=500"],
       ["XRS", "VDDEA", "ES", "VSS", "sky130_fd_pr__res_high_po"],
       ["XCX", "XD", "VSS", "sky130_fd_pr__cap_mim_m3_1"],
       ["cw_xd", "XD", "VSS", "20f"],
       ["XCOUT", "VOUT", "VSS", "sky130_fd_pr__cap_mim_m3_1"],
       ["cw_vsns", "VSNS", "VSS", "50f"],
       ["xcore", "VIN", "VSNS", "pr_core"]]


def test_regulator_passives_the_model_places():
    found = fit.reg_passives(REG)
    assert set(found) == set(fit.PASSIVES)
    assert found["cff"] == ("xcff", "sky130_fd_pr__cap_mim_m3_1")
    assert found["re"] == ("xre", "sky130_fd_pr__res_high_po")
    assert found["cw_vb"] == ("cw_vb", "c")
    assert set(fit.PASSIVES) <= set(fit.va_parameters())


def test_diode_voltage_inverts_the_device():
    v = np.linspace(0.2, 1.4, 13)
    current = fit.mos(v, v, case.DEVICE, case.UT)
    assert fit.diode_voltage(current, case.DEVICE, case.UT) == \
        pytest.approx(v, abs=1e-9)


def test_cteu_bias():
    vsg, into_gb = case.gb_sweep()
    f = fit.fit_gb(vsg, into_gb, case.UT)
    i_s, vt, n = case.CTEU["meb"]
    assert f["i_ebn"] == pytest.approx(case.CTEU["i_ebn"], rel=1e-3)
    assert f["is_eb"] == pytest.approx(i_s, rel=0.01)
    assert f["vt_eb"] == pytest.approx(vt, abs=1e-3)
    assert f["n_eb"] == pytest.approx(n, rel=0.01)


def cteu_model(f, runs, rest):
    """VB's sinks over the VB sweep and the GE sweeps, and ME's current
    over the GE sweeps, from fitted parameters."""
    c = case.CTEU
    xb, i_rest, _ = rest
    vb = np.concatenate([xb, runs["vb"]])
    i_b = np.concatenate([np.full_like(xb, i_rest), runs["i_es"]])
    en = [f[k] for k in ("is_en", "vt_en", "n_en", "lam_en")]
    ven = fit.diode_voltage(i_b, en, case.UT)
    sink = c["mb4a"] * fit.knee(vb, f["vk_b"]) * (1 + f["lam_b"] * vb) / (
        fit.knee(c["vb0"], f["vk_b"]) * (1 + f["lam_b"] * c["vb0"])) + \
        f["k_es"] * fit.mos(ven, vb, en, case.UT)
    vds = runs["es"] - ven[xb.size:]
    me = fit.mos(runs["es"] - runs["ge"]
                 - f["bo_e"] * (c["vddea"] - runs["es"]), vds,
                 (f["is_e"], f["vt_e"], f["n_e"], 0.0, 0.0, f["th_e"]),
                 case.UT)
    return sink, me


def test_cteu_sinks_and_device():
    # MEN's VT and ME's VT, IS and TH trade against one another (the fit
    # has more than one minimum), so the currents are the known answer,
    # with the values that only one shape gives
    c = case.CTEU
    runs, rest = case.cteu_runs()
    f = fit.fit_cteu(runs, rest, c["mb4a"], c["vb0"], c["vddea"], case.UT,
                     floor_b=0.15e-6, floor_e=3e-9)
    sink, me = cteu_model(f, runs, rest)
    measured = np.concatenate([rest[2], runs["sink"]])
    assert np.max(np.abs(sink / measured - 1)) < 0.02
    # ME is fitted over the lower half of its range only (fit.REACH)
    reach = runs["i_es"] <= fit.REACH * np.max(runs["i_es"])
    assert np.max((np.abs(me - runs["i_es"]) / (runs["i_es"] + 3e-9))[reach]) \
        < 0.05
    assert f["k_es"] == pytest.approx(c["k_es"], rel=0.02)
    assert f["bo_e"] == pytest.approx(c["bo_e"], rel=0.01)
    assert f["vk_b"] == pytest.approx(c["vk_b"], rel=0.02)
    assert f["lam_b"] == pytest.approx(c["lam_b"], rel=0.05)


def test_first_pole(tmp_path):
    # an inverting transadmittance into VB, one pole, and a second a
    # hundred times higher that the band up to 30 deg leaves out
    frequency = np.logspace(3, 9, 61)
    y = -case.GAIN / (1 + 1j * frequency / case.POLE) / (
        1 + 1j * frequency / (100 * case.POLE))
    path = tmp_path / "core_cteu.dat"
    path.write_text(case.table(["frequency", "y_re", "y_im"], frequency,
                               -y.real, -y.imag))
    assert fit.first_pole(path) == pytest.approx(case.POLE, rel=0.03)


def step_wave():
    """The two-exponential step of tests/cases/step_two_exp.txt, its edges
    and its release peak: V_LIGHT plus the largest of the fall's two
    exponentials."""
    import generate as wave
    time, v_out = fit.table(CASES / "step_two_exp.txt", ["time", "v_out"])
    before = wave.two_exponentials(wave.FALL - wave.RISE, wave.V_HEAVY,
                                   wave.A_RISE, wave.V_LIGHT)
    slow, fast = wave.A_FALL, before - wave.V_LIGHT - wave.A_FALL
    x = np.log(-fast * wave.TAU1 / (slow * wave.TAU2)) / (
        1 / wave.TAU2 - 1 / wave.TAU1)
    peak = wave.V_LIGHT + slow * np.exp(-x / wave.TAU1) + \
        fast * np.exp(-x / wave.TAU2)
    rise = (wave.RISE, wave.RISE + 0.1e-6)
    fall = (wave.FALL, wave.FALL + 0.1e-6)
    return time, v_out, rise, fall, peak


def test_step_settling_and_peak():
    time, v_out, rise, fall, peak = step_wave()
    figures, notes = fit.response_figures(time, v_out, rise, fall)
    expected, _ = step.step_response(time, v_out, rise, fall)
    assert notes == []
    assert figures["undershoot_mv"] == pytest.approx(
        expected["undershoot_mv"], rel=1e-12)
    assert figures["settle_us"] == pytest.approx(expected["settle_us"],
                                                 rel=1e-12)
    assert figures["step_peak_v"] == pytest.approx(peak, abs=0.2e-3)


def test_step_that_never_settles_has_no_settling():
    # a 20 mV ring, sample by sample, that lasts to the release: no
    # settling, and a note
    time, v_out, rise, fall, _ = step_wave()
    ringing = (time > rise[1]) & (time <= fall[0])
    sign = (-1.0) ** np.arange(time.size)
    v_out = v_out + np.where(ringing, 0.02 * sign, 0.0)
    figures, notes = fit.response_figures(time, v_out, rise, fall)
    assert figures["settle_us"] is None
    assert len(notes) == 1 and "never settles" in notes[0]
    found, kept = fit.figures((figures, notes), fit.response_figures(
        *step_wave()[:4]))
    assert "model_settle_us" not in found and "circuit_settle_us" in found
    assert kept == notes


def test_printed_figures_side_by_side():
    model = ({"undershoot_mv": 330.0, "settle_us": 2.5, "step_peak_v": 1.79},
             [])
    circuit = ({"undershoot_mv": 300.0, "settle_us": 2.4,
                "step_peak_v": 1.80}, [])
    found, notes = fit.figures(model, circuit)
    assert found == {"undershoot_err_pct": pytest.approx(10.0),
                     "model_undershoot_mv": 330.0,
                     "circuit_undershoot_mv": 300.0,
                     "model_settle_us": 2.5, "circuit_settle_us": 2.4,
                     "model_step_peak_v": 1.79, "circuit_step_peak_v": 1.80}
    assert notes == []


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


@pytest.mark.parametrize("name, message", [
    ("fit_passives_no_ac.txt", "printed no i\\(vc_vfb\\)"),
    ("fit_passives_op_only.txt", "one complex expected"),
    ("fit_passives_garbled.txt", "not a number")])
def test_passives_missing_or_garbled_fails(cases, name, message):
    with pytest.raises(fit.FitError, match=message):
        fit.read_passives((cases / name).read_text(),
                          {"vsns": case.VSNS, "vddea": case.VDDEA},
                          {"vsns": case.VSNS})


@pytest.mark.parametrize("vsns, vfb, current, admittance, message", [
    # current out of VSNS, as a source's own sign would give it
    (1.5, 0.6, -1.5e-6, complex(4.17e-6, 1.9e-7), "into VSNS"),
    # VSNS and VFB exchanged
    (0.6, 1.5, 1.5e-6, complex(4.17e-6, 1.9e-7), "into VSNS"),
    # twice the halves' conductance: the .ac read another port
    (1.5, 0.6, 1.5e-6, complex(8.33e-6, 1.9e-7), "conductance"),
    # capacitive current of the wrong sign
    (1.5, 0.6, 1.5e-6, complex(4.17e-6, -1.9e-7), "capacitance")])
def test_divider_inconsistent_fails(vsns, vfb, current, admittance,
                                    message):
    with pytest.raises(fit.FitError, match=message):
        fit.divider(vsns, vfb, current, admittance)


def test_core_matrix_without_vfb_fails():
    held = ["vin", "vsns", "vddea", "vref", "vg", "vc", "vb", "xd", "xg",
            "slice", "vset", "ge", "gb", "es"]
    with pytest.raises(fit.FitError, match="no port VFB"):
        fit.core_capacitances(np.zeros((len(held), len(held))), held)
    held.append("vfb")
    with pytest.raises(fit.FitError, match="matrix"):
        fit.core_capacitances(np.zeros((3, 3)), held)


def test_gate_sweep_short_fails(cases):
    spans = {port: np.linspace(0.5, 1.4, case.GATE_COUNT)
             for port in case.GATE_PORTS}
    with pytest.raises(fit.FitError, match="ac values"):
        fit.gate_matrices((cases / "fit_gates_short.txt").read_text(),
                          spans)
    with pytest.raises(fit.FitError, match="printed no"):
        fit.gate_matrices("", spans)


def test_gate_falling_with_inversion_fails(cases):
    # C falling where the channel forms: a sign the model cannot take
    vgs, c = fit.table(cases / "fit_gate.txt", ["vgs", "c"])
    with pytest.raises(fit.FitError):
        fit.gate_onset(vgs, 2 * c.max() - c, case.GATE["n"], case.UT, "gate")
    with pytest.raises(fit.FitError):
        fit.gate_capacitance(vgs, 2 * c.max() - c, case.GATE["vt"],
                             case.GATE["n"], case.UT, "gate")


@pytest.mark.parametrize("change", ["nan", "zero", "short", "flat"])
def test_gate_bad_data_fails(cases, change):
    vgs, c = fit.table(cases / "fit_gate.txt", ["vgs", "c"])
    if change == "nan":
        c[3] = float("nan")
    elif change == "zero":
        c[3] = 0.0
    elif change == "short":
        vgs, c = vgs[:3], c[:3]
    else:
        # the sweep stops below the onset
        keep = vgs < case.GATE["vt"] - 0.15
        vgs, c = vgs[keep], c[keep]
    message = {"short": "at least 4", "flat": "end of the sweep"}.get(
        change, "finite and positive")
    with pytest.raises(fit.FitError, match=message):
        fit.gate_onset(vgs, c, case.GATE["n"], case.UT, "gate")


CFF = ["XCFF", "VSNS", "VFB", "sky130_fd_pr__cap_mim_m3_1"]


@pytest.mark.parametrize("words, message, wire", [
    (["XCFF", "VSNS", "VC", "sky130_fd_pr__cap_mim_m3_1"], "not a passive",
     ()),
    (["XCF2", "VSNS", "VFB", "sky130_fd_pr__cap_mim_m3_1"], "not a passive",
     ()),
    # a wire load the model does not place, and one missing
    (CFF, "not a passive", ["cw_vg", "VG", "VSS", "30f"]),
    (CFF, "no cw_xd", None),
    (None, "no cff", ())])
def test_regulator_passive_elsewhere_or_missing_fails(words, message, wire):
    netlist = [w for w in REG if w[0] != "XCFF"]
    if wire is None:
        netlist = [w for w in netlist if w[0] != "cw_xd"]
    elif wire:
        netlist.append(wire)
    if words is not None:
        netlist.append(words)
    with pytest.raises(fit.FitError, match=message):
        fit.reg_passives(netlist)


def test_diode_out_of_reach_fails():
    reach = fit.mos(3.0, 3.0, case.DEVICE, case.UT)
    for current in (2 * reach, -1e-9):
        with pytest.raises(fit.FitError, match="diode"):
            fit.diode_voltage(np.array([1e-6, current]), case.DEVICE,
                              case.UT)


@pytest.mark.parametrize("change", ["nan", "short", "no_sink"])
def test_cteu_bias_bad_data_fails(change):
    vsg, into_gb = case.gb_sweep()
    if change == "nan":
        into_gb[5] = float("nan")
    elif change == "short":
        vsg = vsg[:-1]
    else:
        into_gb = into_gb - 2 * case.CTEU["i_ebn"]
    with pytest.raises(fit.FitError, match="CTEU bias"):
        fit.fit_gb(vsg, into_gb, case.UT)


@pytest.mark.parametrize("change", ["nan", "short", "missing", "rest"])
def test_cteu_bad_sweeps_fail(change):
    c = case.CTEU
    runs, rest = case.cteu_runs()
    if change == "nan":
        runs["sink"][7] = float("nan")
    elif change == "short":
        runs["i_es"] = runs["i_es"][:-1]
    elif change == "missing":
        del runs["es"]
    else:
        rest = (rest[0][:-1], rest[1], rest[2])
    with pytest.raises(fit.FitError, match="CTEU"):
        fit.fit_cteu(runs, rest, c["mb4a"], c["vb0"], c["vddea"], case.UT,
                     floor_b=0.15e-6, floor_e=3e-9)


def test_first_pole_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        fit.first_pole(tmp_path / "core_cteu.dat")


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
