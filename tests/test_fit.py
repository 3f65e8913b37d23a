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


def test_step_deck_model_reads_no_inner_node(cases):
    # what reads the regulator's inner nodes or devices goes, and so does
    # what uses a vector they define; the rest stays as it was
    bench = fit.Bench(cases / "fit_step_inner.sp")
    kept = bench.model_control()
    assert kept == [".control", "save v(vout) i(vsup)", "tran 2n 50u 0 2n",
                    "let v_out = v(vout)", "wrdata step.dat v_out",
                    "let vddea2 = v(vout)", "print vddea2", ".endc"]
    # the circuit's deck keeps them all
    assert bench.deck([]).count("xldo.xreg") == 3
    plain = fit.Bench(cases / "fit_step_deck.sp")
    assert plain.model_control() == plain.control


def test_step_deck_output_of_inner_nodes_fails(cases):
    bench = fit.Bench(cases / "fit_step_wrdata_inner.sp")
    with pytest.raises(fit.FitError, match="wrdata"):
        bench.model_control()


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
       ["XRR", "RLA", "RLF", "VSS", "sky130_fd_pr__res_high_po", "l=1000"],
       ["XCR", "RLF", "VSS", "sky130_fd_pr__cap_mim_m3_1", "m=4"],
       ["XRG", "VSET", "RLG", "VSS", "sky130_fd_pr__res_high_po"],
       ["XRY", "VIN", "RLZ", "VSS", "sky130_fd_pr__res_high_po"],
       ["XCY", "RLZ", "VSS", "sky130_fd_pr__cap_mim_m3_1", "m=4"],
       *[[f"cw_{net}", net.upper(), "VSS", "30f"]
         for net in ("rla", "rlf", "vset", "rlg", "rlz")],
       ["cw_voc", "VOC", "VSS", "60f"],
       ["XCSH", "NSH", "VSS", "sky130_fd_pr__cap_mim_m3_1", "m=2"],
       ["cw_nsh", "NSH", "VSS", "10f"],
       ["cw_vsh", "VSH", "VSS", "20f"],
       ["xcore", "VIN", "VSNS", "pr_core"]]


def test_regulator_passives_the_model_places():
    found = fit.reg_passives(REG)
    assert set(found) == set(fit.PASSIVES)
    assert found["cff"] == ("xcff", "sky130_fd_pr__cap_mim_m3_1")
    assert found["re"] == ("xre", "sky130_fd_pr__res_high_po")
    assert found["cw_vb"] == ("cw_vb", "c")
    # the shunts': the hold and start-up lag of the release, the
    # ceiling's pole
    assert found["rr"] == ("xrr", "sky130_fd_pr__res_high_po")
    assert found["csh"] == ("xcsh", "sky130_fd_pr__cap_mim_m3_1")
    assert found["cw_voc"] == ("cw_voc", "c")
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


def cteu_fit(runs=None, rest=None, **change):
    """fit_cteu on the CTEU of the cases, MB4B's two units with it."""
    c = case.CTEU
    if runs is None:
        runs, rest = case.cteu_runs()
    given = dict(floor_b=0.15e-6, floor_e=3e-9, fixed=2 * c["i_ebn"],
                 gb=c["gb"])
    given.update(change)
    return fit.fit_cteu(runs, rest, c["mb4a"], c["vb0"], c["vddea"],
                        case.UT, **given)


def test_cteu_sinks_and_device():
    # EN is read, so every device is fitted on its own terminals and each
    # value is the known answer
    c = case.CTEU
    f = cteu_fit()
    expect(f, {"vk_b": c["vk_b"], "lam_b": c["lam_b"], "k_es": c["k_es"],
               "bo_e": c["bo_e"]})
    expect(f, dict(zip(("is_en", "vt_en", "n_en", "lam_en", "th_en"),
                       c["en"])))
    expect(f, dict(zip(("is_e", "vt_e", "n_e"), c["me"])))


@pytest.mark.parametrize("gb", [0.0, 0.5, 2.0])
def test_cteu_mb4b_from_gb(gb):
    # MB4B's current taken at another drain voltage than GB's: the shared
    # length modulation no longer comes out, nor does MB4A's knee
    c = case.CTEU
    f = cteu_fit(gb=gb)
    assert f["lam_b"] < 0.5 * c["lam_b"]
    assert f["vk_b"] > 1.5 * c["vk_b"]


def test_cteu_without_mb4b_fails():
    with pytest.raises(fit.FitError, match="sinks"):
        cteu_fit(fixed=0.0)


def test_cteu_me_span():
    # ME's fit spans a tenth of its rest current up to half its highest
    runs, rest = case.cteu_runs()
    top = np.max(runs["i_es"])
    inside = (runs["i_es"] >= fit.ME_FLOOR * rest[1]) & (
        runs["i_es"] <= fit.REACH * top)
    assert (fit.ME_FLOOR, fit.REACH) == (0.1, 0.5)
    # ME's currents outside the span moved (below it halved, above it
    # halfway to the highest) do not move its fit
    i_e = runs["i_es"]
    below = ~inside & (i_e < fit.ME_FLOOR * rest[1])
    runs["i_es"] = np.where(inside, i_e,
                            np.where(below, 0.5 * i_e, 0.5 * (i_e + top)))
    f = cteu_fit(runs, rest)
    expect(f, dict(zip(("is_e", "vt_e", "n_e"), case.CTEU["me"])))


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


@pytest.mark.parametrize("change", ["nan", "short", "missing", "rest",
                                    "no_en", "en_above_es", "en_garbled"])
def test_cteu_bad_sweeps_fail(change):
    c = case.CTEU
    runs, rest = case.cteu_runs()
    if change == "nan":
        runs["sink"][7] = float("nan")
    elif change == "short":
        runs["i_es"] = runs["i_es"][:-1]
    elif change == "missing":
        del runs["es"]
    elif change == "no_en":
        del runs["en"]
    elif change == "en_above_es":
        runs["en"] = runs["es"] + 0.1
    elif change == "en_garbled":
        runs["en"][3] = float("nan")
    else:
        rest = (rest[0][:-1], *rest[1:])
    with pytest.raises(fit.FitError, match="CTEU"):
        cteu_fit(runs, rest)


# EN inside the core: ME's far end, flat as extracted or through pr_fvf
CORE_PORTS = ".subckt pr_core VIN VSNS VDDEA VSS GE GB ES VB\n"
FLAT = CORE_PORTS + """\
X0 ES GE xfvf_en VDDEA sky130_fd_pr__pfet_01v8_lvt w=12 l=1
X1 xfvf_en GE ES VDDEA sky130_fd_pr__pfet_01v8_lvt w=12 l=1
X2 xfvf_en xfvf_en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X3 VB xfvf_en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X4 GB GB VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=12 l=1
.ends
"""
NESTED = CORE_PORTS + """\
xfvf VIN VSNS VDDEA VSS VB GE GB ES pr_fvf
.ends
.subckt pr_fvf VIN VSNS VDDEA VSS VB GE GB ES
XMEB GB GB VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=16
XME EN GE ES VDDEA sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2
+ ad=5.04 as=10.08 pd=24.84 ps=49.68
XMEN EN EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
.ends
"""


@pytest.mark.parametrize("text, name", [(FLAT, "xfvf_en"),
                                        (NESTED, "xfvf.en")])
def test_me_drain(tmp_path, text, name):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    assert fit.me_drain(path) == name


def test_me_drain_of_the_ip(tmp_path):
    # the schematic core as the ip folder holds it
    path = tmp_path / "cells.spice"
    path.write_text("".join(Path(fit.IP, f"{cell}.sp").read_text()
                            for cell in ("pr_core", "pr_fvf", "pr_ea",
                                         "pr_bias", "pr_ssf")))
    assert fit.me_drain(path) == "xfvf.en"


@pytest.mark.parametrize("change, message", [
    # no ME; ME's fingers on two nets; ME ending on a port; no core
    (lambda t: t.replace(" GE ", " GB "), "nothing"),
    (lambda t: t.replace("X1 xfvf_en", "X1 xfvf_em"), "xfvf_em"),
    (lambda t: t.replace("xfvf_en", "VB"), "vb"),
    (lambda t: t.replace("pr_core", "pr_other"), "no .subckt"),
])
def test_me_drain_wrong_fails(tmp_path, change, message):
    path = tmp_path / "cells.spice"
    path.write_text(change(FLAT))
    with pytest.raises(fit.FitError, match=message):
        fit.me_drain(path)


def test_me_drain_missing_fails(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.me_drain(tmp_path / "absent.spice")


def test_en_capacitance(tmp_path):
    # EN's pole at MEN's conductance at ME's rest current over C_EN, with
    # MEN's mobility loss: a rest current in strong inversion, where
    # leaving TH_EN out reads C_EN half as high again
    men = {"is_en": 1.6e-6, "vt_en": 0.64, "n_en": 1.45, "lam_en": 0.25,
           "th_en": 1.2}
    v0, c_en = 1.3, 90e-15
    device = (1.6e-6, 0.64, 1.45, 0.25, 0.0, 1.2)
    i_rest = float(fit.mos(v0, v0, device, case.UT))
    g = float(fit.mos(v0 + 1e-5, v0 + 1e-5, device, case.UT)
              - fit.mos(v0 - 1e-5, v0 - 1e-5, device, case.UT)) / 2e-5
    frequency = np.logspace(3, 9, 61)
    y = -g * 16 / (1 + 1j * frequency / (g / (2 * np.pi * c_en)))
    Path(tmp_path, "core_cteu.dat").write_text(case.table(
        ["frequency", "y_re", "y_im"], frequency, -y.real, -y.imag))
    block = {"folder": str(tmp_path), "op": {"es": i_rest}}
    f = fit.fit_en(block, case.UT, men)
    assert f["c_en"] == near(c_en, 0.01)
    plain = fit.fit_en(block, case.UT, dict(men, th_en=0.0))
    assert plain["c_en"] > 1.5 * c_en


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


# ---------------------------------------------------------------------------
# Fits of each block, on blocks of the model's own form
# ---------------------------------------------------------------------------
# Each block is written from model/pr_ldo.va's equations with the values in
# tests/cases/generate_fit.py (CORE, CTEU, PASS, GATES, CF); a fit must give
# those values back.  The tolerances are far inside a factor of 2, and the
# values are chosen unequal where two could be exchanged.

VOLTS = case.CORE_VOLTS
TIGHT = 1e-3     # relative, for a fitted value; 1e-6 where it is read


def core(folder, i_bl=case.CORE["i_bl"]):
    """pr_core's sweeps in folder, and the block record that core_block
    would return for them (its capacitances left out); i_bl is each of the
    amplifier's bleeds."""
    folder.mkdir(exist_ok=True)
    case.core_sweeps(folder, fit.CORE_SWEEPS, i_bl=i_bl)
    return {"volts": dict(VOLTS), "folder": str(folder), "held": list(VOLTS),
            "op": case.core_currents(VOLTS, i_bl)}


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return core(tmp_path_factory.mktemp("core"))


def rewrite(block, name, change):
    """One of the core's sweep files with change(columns) applied, the
    columns a dict by name."""
    path = Path(block["folder"], f"core_{name}.dat")
    names = path.read_text().splitlines()[0].split()
    columns = dict(zip(names, fit.table(path, names)))
    change(columns)
    path.write_text(case.table(list(columns), *columns.values()))


def near(value, rel=TIGHT):
    """pytest.approx by relative error alone: its default absolute margin
    of 1e-12 would pass any current or capacitance here."""
    return pytest.approx(value, rel=rel, abs=0)


def expect(found, wanted, rel=TIGHT):
    for key, value in wanted.items():
        assert found[key] == near(value, rel), key


def m7_at_rest():
    return case.CORE["k_m7"] * case.ekv(VOLTS["vddea"] - VOLTS["vc"],
                                        VOLTS["vddea"], *case.CORE["load"])


def meb_at_rest():
    vsg = VOLTS["vddea"] - VOLTS["gb"]
    return float(case.ekv(vsg, vsg, *case.CTEU["meb"]))


def test_sweep_spans_follow_the_held_voltages():
    # VDDEA 1.45, VREF 0.75, VSNS 1.5, VB 1.1, GB 1.065, ES 1.448, VG 1.36
    sweeps = {s[0]: s for s in fit.CORE_SWEEPS}
    lines = {name: fit.sweep_line(s[2], VOLTS) for name, s in sweeps.items()}
    assert lines["vset"] == "v_vset 0.2 1.45 0.01"
    assert lines["vfb"] == "v_vfb 0.6 0.9 0.002"
    assert lines["vb"] == "v_vb 0.05 1.5 0.01"
    assert lines["gb"] == "v_gb 0.765 1.45 0.005"
    assert lines["vg"] == "v_vg 1.2 1.8 0.01"
    assert lines["xd"] == "v_xd 0.05 1.36 0.01"
    assert all(lines[f"ge{k}"] == "v_ge 0.265 1.45 0.005" for k in range(4))
    assert lines["es1"] == lines["ge0"]
    levels = {name: fit.held_level(s[1], VOLTS) for name, s in sweeps.items()
              if s[1]}
    assert levels == {"ge0": ("v_vb", 0.1), "ge1": ("v_vb", 0.433333),
                      "ge2": ("v_vb", 0.766667), "ge3": ("v_vb", 1.1),
                      "es1": ("v_es", 1.298), "es2": ("v_es", 1.148)}
    spans = {port: span(VOLTS) for port, (_, span) in
             fit.GATE_SWEEPS.items()}
    assert spans["vset"] == pytest.approx((0.579, 1.42))
    assert spans["vc"] == pytest.approx((0.54, 1.42))
    # low ports: the spans' floors hold
    low = dict(VOLTS, vset=0.3, vc=0.3, gb=0.5)
    assert fit.GATE_SWEEPS["vset"][1](low)[0] == 0.2
    assert fit.GATE_SWEEPS["vc"][1](low)[0] == 0.2
    assert fit.sweep_line(sweeps["ge0"][2], low) == "v_ge 0.05 1.45 0.005"


# fit_pass ------------------------------------------------------------------

def test_pass_array():
    p = case.PASS
    f = fit.fit_pass(case.pass_block(), case.UT, 10e-6, 3e-3)
    expect(f, dict(zip(("is_mp", "vt_mp", "n_mp", "lam_mp", "sig_mp",
                        "th_mp"), p["mp"])))
    # the slices' shares, the gate to VIN and to VOUT, VOUT's own: each
    # differs from the one it could be exchanged with
    expect(f, {"m_ms1": p["m_ms1"], "m_ms2": p["m_ms2"], "cgs_mp": p["cgs"],
               "cgsi_mp": p["cgsi"], "cgd_mp": p["cgd"],
               "cgdi_mp": p["cgdi"], "c_vout": p["c_vout"]})


@pytest.mark.parametrize("change, message", [
    # the source's own sign: no point inside the load range
    ("out_sign", "points"), ("slice_sign", "SLICE"),
    ("pull_sign", "PULL"), ("gd_falls", "cgd"), ("gs_nan", "cgs")])
def test_pass_array_bad_data_fails(change, message):
    block = case.pass_block()
    if change == "out_sign":
        block["i_out"] = -block["i_out"]
    elif change == "slice_sign":
        block["i_slice"] = -block["i_slice"]
    elif change == "pull_sign":
        block["i_pull"] = -block["i_pull"]
    elif change == "gd_falls":
        block["c_gd"] = 2 * block["c_gd"].max() - block["c_gd"]
    else:
        block["c_gs"][2] = float("nan")
    with pytest.raises(fit.FitError, match=message):
        fit.fit_pass(block, case.UT, 10e-6, 3e-3)


# fit_amplifier -------------------------------------------------------------

def amplifier_answer(f, i7_0):
    c = case.CORE
    expect(f, {"i_tail": c["i_tail"], "n_in": c["n_in"], "beta_x":
               c["beta_x"], "k_m7": c["k_m7"]})
    expect(f, dict(zip(("is_ld", "vt_ld", "n_ld", "lam_ld"), c["load"])))
    assert f["vos"] == pytest.approx(c["vos"], abs=2e-6)
    assert i7_0 == near(m7_at_rest())


def test_amplifier(block, shunts):
    # the bleeds read in the shunts' runs, taken out of the KCL at VSET and
    # VC: the loads and M7 come back, and the bleeds' own sink
    f, i7_0 = fit.fit_amplifier(block, case.UT, meb_at_rest(), shunts)
    amplifier_answer(f, i7_0)
    expect(f, {"i_bl": case.CORE["i_bl"], "vk_bl": case.CORE["vk_bl"]})


def test_amplifier_without_bleeds(tmp_path):
    # an amplifier without bleeds, and none read: the same answer, and no
    # bleed in it
    block = core(tmp_path / "core", i_bl=0.0)
    f, i7_0 = fit.fit_amplifier(block, case.UT, meb_at_rest())
    amplifier_answer(f, i7_0)
    assert "i_bl" not in f


def test_amplifier_with_its_bleeds_left_out(block):
    # the bleeds' current taken for the loads': the loads come out a
    # quarter narrow or more, and M7's current at rest high
    f, i7_0 = fit.fit_amplifier(block, case.UT, meb_at_rest())
    assert f["is_ld"] < 0.75 * case.CORE["load"][0]
    assert i7_0 > 1.03 * m7_at_rest()
    assert "i_bl" not in f


def test_amplifier_with_bleeds_it_does_not_have(tmp_path, shunts):
    # bleeds read that the core's sweeps do not hold: the loads come out a
    # quarter wide or more
    block = core(tmp_path / "core", i_bl=0.0)
    f, _ = fit.fit_amplifier(block, case.UT, meb_at_rest(), shunts)
    assert f["is_ld"] > 1.25 * case.CORE["load"][0]


def test_amplifier_takes_meb_from_vddea(block, shunts):
    # MEB's current left in M7's: M7 comes out a fifth high or more
    f, _ = fit.fit_amplifier(block, case.UT, bleeds=shunts)
    assert f["k_m7"] > 1.15 * case.CORE["k_m7"]


def test_bleeds(shunts):
    found = fit.fit_bleeds(shunts)
    assert set(found) == {"i_bl", "vk_bl"}
    expect(found, {"i_bl": case.CORE["i_bl"], "vk_bl": case.CORE["vk_bl"]})


def test_bleeds_along_the_core_sweeps(block, shunts):
    # at VSET and at VC, point for point along the core's VSET and VC
    # sweeps; the port held sits at its own bleed
    v = case.CORE_VOLTS
    for port, held in (("vset", "vc"), ("vc", "vset")):
        x = fit.core_sweep(block, port)[0]
        found = dict(zip(("vset", "vc"), fit.bleeds_along(shunts, port, x)))
        assert found[port] == pytest.approx(case.bleed(x), rel=1e-6)
        assert found[held] == pytest.approx(
            np.full_like(x, case.bleed(v[held])), rel=1e-6)


@pytest.mark.parametrize("name, column, message", [
    # a bleed with the source's sign, at VSET and at VC
    ("bleed_vset", "id_k1", "MK1, the bleed at VSET: sinks nothing"),
    ("bleed_vc", "id_k3", "MK3, the bleed at VC: sinks nothing")])
def test_amplifier_bleed_wrong_sign_fails(tmp_path, block, name, column,
                                          message):
    bleeds = shunt_runs(tmp_path / "shunts")
    rewrite_shunt(bleeds, name, lambda c: c.update({column: -c[column]}))
    with pytest.raises(fit.FitError, match=message):
        fit.fit_amplifier(block, case.UT, meb_at_rest(), bleeds)


def test_amplifier_bleed_sweep_short_fails(tmp_path, block):
    # the bleeds' sweep over VC stopped short of the core's
    bleeds = shunt_runs(tmp_path / "shunts")

    def change(c):
        for key in c:
            c[key] = c[key][:-20]

    rewrite_shunt(bleeds, "bleed_vc", change)
    with pytest.raises(fit.FitError, match="sweep over VC spans"):
        fit.fit_amplifier(block, case.UT, meb_at_rest(), bleeds)


def test_amplifier_pair_exchanged_fails(tmp_path):
    # VSET's and VC's columns exchanged: the tail would come out negative
    block = core(tmp_path / "core")
    rewrite(block, "vfb", lambda c: c.update({"i(v_vset)": c["i(v_vc)"],
                                              "i(v_vc)": c["i(v_vset)"]}))
    with pytest.raises(fit.FitError, match="pair"):
        fit.fit_amplifier(block, case.UT, meb_at_rest())


def test_amplifier_sweep_missing_fails(tmp_path):
    block = core(tmp_path / "core")
    Path(block["folder"], "core_vc.dat").unlink()
    with pytest.raises(MeasureError, match="core_vc.dat"):
        fit.fit_amplifier(block, case.UT, meb_at_rest())


# fit_fvf -------------------------------------------------------------------

CTEU_FIT = {"vk_b": case.CTEU["vk_b"], "lam_b": case.CTEU["lam_b"],
            "k_es": 1.0}


def fvf(block, monkeypatch):
    """fit_fvf with fit_cteu (tested on its own above) standing in by its
    known answer; returns the fit and what fit_cteu was given."""
    given = []

    def cteu(*arguments, **keywords):
        given.append((arguments, keywords))
        return dict(CTEU_FIT)

    monkeypatch.setattr(fit, "fit_cteu", cteu)
    amplifier = {"i_tail": case.CORE["i_tail"], "k_m7": case.CORE["k_m7"],
                 "i_ebn": case.CTEU["i_ebn"],
                 **dict(zip(("is_ld", "vt_ld", "n_ld", "lam_ld"),
                            case.CORE["load"]))}
    f = fit.fit_fvf(block, case.UT, amplifier, m7_at_rest())
    assert len(given) == 1
    return f, given[0]


def test_fvf(block, monkeypatch):
    c, e = case.CORE, case.CTEU
    f, _ = fvf(block, monkeypatch)
    expect(f, dict(zip(("is_m8", "vt_m8", "n_m8", "lam_m8"), c["m8"])))
    assert f["k_mb4a"] == near(c["k_mb4a"])
    assert {k: f[k] for k in CTEU_FIT} == CTEU_FIT


def test_fvf_hands_the_cteu_its_sweeps(block, monkeypatch):
    c, e = case.CORE, case.CTEU
    _, ((runs, rest, mb4a, vb0, vddea, ut), keywords) = fvf(block,
                                                            monkeypatch)
    # VB at four levels up to its own, ES at its own; then ES 0.15 and
    # 0.3 V lower, VB at its own
    vb_levels = [0.1, 0.433333, 0.766667, 1.1, 1.1, 1.1]
    es_levels = [1.448, 1.448, 1.448, 1.448, 1.298, 1.148]
    count = runs["ge"].size // 6
    assert runs["ge"].size == 6 * count
    assert list(runs["vb"][::count]) == pytest.approx(vb_levels, abs=1e-9)
    assert list(runs["es"][::count]) == pytest.approx(es_levels, abs=1e-9)
    held = {"ge": runs["ge"], "es": runs["es"], "vb": runs["vb"]}
    into = case.core_currents({**{k: np.full_like(runs["ge"], value)
                                  for k, value in VOLTS.items()}, **held})
    assert runs["i_es"] == pytest.approx(into["es"], rel=1e-6, abs=1e-15)
    assert runs["sink"] == pytest.approx(into["vb"] + into["vsns"],
                                         rel=1e-6, abs=1e-15)
    # EN's voltage as read, not a current: not negated
    en = case.me_current(runs["ge"], runs["es"], VOLTS["vddea"])[1]
    assert runs["en"] == pytest.approx(en, rel=1e-6)
    assert np.all(runs["en"] < runs["es"]) and np.max(runs["en"]) > 1.0
    # the VB sweep at rest: VB, ME's current at ES, VB's sinks, EN
    xb, i_rest, sink, en_b = rest
    assert en_b == pytest.approx(np.full_like(xb, case.me_current(
        VOLTS["ge"], VOLTS["es"], VOLTS["vddea"])[1]), rel=1e-6)
    assert xb[0] == pytest.approx(0.05) and xb[-1] == pytest.approx(1.5)
    assert i_rest == near(block["op"]["es"], 1e-12)
    swept = case.core_currents({**{k: np.full_like(xb, value)
                                   for k, value in VOLTS.items()}, "vb": xb})
    assert sink == pytest.approx(swept["vb"] + swept["vsns"], rel=1e-6,
                                 abs=1e-15)
    # MB4A at VB's own voltage, MB4B two of MEBN's units
    at_rest = c["k_mb4a"] * m7_at_rest() * np.tanh(VOLTS["vb"] / e["vk_b"]) \
        * (1 + e["lam_b"] * VOLTS["vb"])
    assert mb4a == near(at_rest)
    assert (vb0, vddea, ut) == (VOLTS["vb"], VOLTS["vddea"], case.UT)
    assert keywords["fixed"] == near(2 * e["i_ebn"], 1e-12)
    assert keywords["gb"] == VOLTS["gb"]
    assert keywords["floor_b"] == near(0.05 * c["i_tail"], 1e-12)
    assert keywords["floor_e"] == near(0.01 * block["op"]["es"], 1e-12)


def test_fvf_sink_falling_with_m7_fails(tmp_path, monkeypatch):
    # VB's column with the core's own sign: its sink falls as M7 rises
    block = core(tmp_path / "core")
    rewrite(block, "vc", lambda c: c.update({"i(v_vb)": -c["i(v_vb)"]}))
    with pytest.raises(fit.FitError, match="MB4A"):
        fvf(block, monkeypatch)


# fit_follower --------------------------------------------------------------

def test_follower(block):
    c = case.CORE
    f = fit.fit_follower(block, case.UT, {"i_tail": c["i_tail"]})
    for name, device in (("m10", c["m10"]), ("m11", c["m11"]),
                         ("sd", c["sd"])):
        expect(f, dict(zip([f"{k}_{name}" for k in ("is", "vt", "n",
                                                    "lam")], device)))
    expect(f, {k: c[k] for k in ("k_bxf", "i_mbx", "vk_x", "i_mb3",
                                  "vk_3")})


@pytest.mark.parametrize("name, column, message", [
    # XD's column with the core's own sign: MBXF would copy negatively
    ("slice", "i(v_xd)", "MBXF"),
    # VG's over XG with its own sign: M11 and MB3 cannot give it
    ("xg", "i(v_vg)", "M11")])
def test_follower_wrong_sign_fails(tmp_path, name, column, message):
    block = core(tmp_path / "core")
    rewrite(block, name, lambda c: c.update({column: -c[column]}))
    with pytest.raises(fit.FitError, match=message):
        fit.fit_follower(block, case.UT, {"i_tail": case.CORE["i_tail"]})


# fit_bias ------------------------------------------------------------------

def test_bias(block):
    c = case.CORE
    follower = {"i_mb3": c["i_mb3"], "vk_3": c["vk_3"]}
    f = fit.fit_bias(block, case.UT, follower)
    expect(f, dict(zip(("is_bi", "vt_bi", "n_bi"), c["bi"])))
    # the diode's current at the held IBIAS, and VIN's less MB3's
    assert f["i_bias0"] == near(block["op"]["ibias"])
    assert f["i_vin"] == near(c["i_vin"])


def test_bias_legs_drawing_less_than_mb3_fail(block):
    follower = {"i_mb3": case.CORE["i_mb3"], "vk_3": case.CORE["vk_3"]}
    broken = dict(block, op=dict(block["op"], vin=0.5 * case.CORE["i_mb3"]))
    with pytest.raises(fit.FitError, match="bias legs"):
        fit.fit_bias(broken, case.UT, follower)


def test_bias_diode_with_source_sign_fails(tmp_path):
    block = core(tmp_path / "core")
    rewrite(block, "ibias", lambda c: c.update(
        {"i(v_ibias)": -c["i(v_ibias)"]}))
    with pytest.raises(fit.FitError, match="device fit"):
        fit.fit_bias(block, case.UT, {"i_mb3": case.CORE["i_mb3"],
                                      "vk_3": case.CORE["vk_3"]})


# fit_mirror ----------------------------------------------------------------

Q_MB5 = 7.4e-15          # A s, MB5's C n Ut


def mirror(folder, q_mb5=Q_MB5, i7_0=3e-7, y=None):
    """The M7 mirror's VC-to-VB transadmittance, one lag at i7_0 / (2 pi
    q_mb5), and the CTEU's GE-to-VB beside it at ten times that pole."""
    folder.mkdir(exist_ok=True)
    frequency = case.decades(1e3, 1e8, 10)
    pole = i7_0 / (2 * np.pi * q_mb5)
    if y is None:
        y = case.lag(frequency, -0.5e-6, pole)
    (folder / "core_mirror.dat").write_text(case.into_vb_table(frequency, y))
    (folder / "core_cteu.dat").write_text(case.into_vb_table(
        frequency, case.lag(frequency, 2e-6, 10 * pole)))
    return {"folder": str(folder)}


@pytest.mark.parametrize("i7_0", [3e-7, 6e-7])
def test_mirror(tmp_path, i7_0):
    f = fit.fit_mirror(mirror(tmp_path / "core", i7_0=i7_0), i7_0)
    assert f == {"q_mb5": near(Q_MB5)}


def test_mirror_leading_fails(tmp_path):
    # a lead where the mirror lags: no pole in the left half plane
    frequency = case.decades(1e3, 1e8, 10)
    y = -0.5e-6 * (1 + 1j * frequency / 1.5e6)
    with pytest.raises(fit.FitError, match="left half plane"):
        fit.fit_mirror(mirror(tmp_path / "core", y=y), 3e-7)


def test_mirror_missing_fails(tmp_path):
    block = mirror(tmp_path / "core")
    Path(block["folder"], "core_mirror.dat").unlink()
    with pytest.raises(MeasureError, match="core_mirror.dat"):
        fit.fit_mirror(block, 3e-7)


# gate_channels -------------------------------------------------------------

def gate_block(reverse=False):
    spans = {port: (driven, span(VOLTS))
             for port, (driven, span) in fit.GATE_SWEEPS.items()}
    gates = case.gate_sweeps(spans)
    if reverse:
        gates = {port: (voltages[::-1], matrices[::-1])
                 for port, (voltages, matrices) in gates.items()}
    return {"volts": dict(VOLTS), "gates": gates}


SLOPES = {"n_ld": case.CORE["load"][2], "n_m8": case.CORE["m8"][2]}


@pytest.mark.parametrize("reverse", [False, True])
def test_gate_channels(reverse):
    # the onset is the best of a scan: the sweeps in both orders
    g = case.GATES
    f = fit.gate_channels(gate_block(reverse), case.UT, SLOPES)
    expect(f, {k: g[k] for k in ("c_ea", "c_eai", "c_m8", "c_m8i")})
    assert f["vt_eai"] == pytest.approx(g["vt_eai"], abs=2e-3)
    assert f["vt_m8i"] == pytest.approx(g["vt_m8i"], abs=2e-3)


def test_gate_channels_slopes_exchanged_are_off():
    # the loads' and M8's slope factors read for each other
    f = fit.gate_channels(gate_block(), case.UT,
                          {"n_ld": SLOPES["n_m8"], "n_m8": SLOPES["n_ld"]})
    g = case.GATES
    assert abs(f["c_eai"] / g["c_eai"] - 1) > 0.03 or \
        abs(f["c_m8i"] / g["c_m8i"] - 1) > 0.03


@pytest.mark.parametrize("change, message", [
    ("nan", "M8's gate"), ("falls", "loads' gates")])
def test_gate_channels_bad_data_fails(change, message):
    block = gate_block()
    voltages, matrices = block["gates"]["vset" if change == "nan" else "vc"]
    if change == "nan":
        matrices[4]["vset", "vsns"] = float("nan")
    else:
        # VC's coupling to VDDEA falling where the loads' channel forms
        for c in matrices:
            c["vc", "vddea"] = -400e-15 - c["vc", "vddea"]
            c["vddea", "vc"] = -400e-15 - c["vddea", "vc"]
    with pytest.raises(fit.FitError, match=message):
        fit.gate_channels(block, case.UT, SLOPES)


# fit_passives --------------------------------------------------------------

def passives(folder, **change):
    """The passive blocks' record: the filter's response in folder, RF and
    the divider as read from their .op, VFB's capacitance; and pr_reg's
    passives from the regulator's operating point, each value its own."""
    (folder / "filt.dat").write_text(case.filter_table(**change))
    found = {"filt": str(folder / "filt.dat"), "rf": case.RF,
             "r_ru": case.R_RU, "r_rl": case.R_RL, "c_fb": case.C_FB}
    op = {key: (k + 1) * 1.1e-12 for k, key in enumerate(fit.PASSIVES)}
    return found, op


def test_passives(tmp_path):
    found, op = passives(tmp_path)
    f = fit.fit_passives(found, op)
    assert f["cf"] == near(case.CF)
    expect(f, {"rf": case.RF, "r_ru": case.R_RU, "r_rl": case.R_RL,
               "c_fb": case.C_FB, **op}, rel=1e-12)
    assert set(f) == {"rf", "cf", "r_ru", "r_rl", "c_fb", *fit.PASSIVES}


@pytest.mark.parametrize("gain", [-1.0, 0.5, 2.0])
def test_passives_filter_gain_off_fails(tmp_path, gain):
    found, op = passives(tmp_path, gain=gain)
    with pytest.raises(fit.FitError, match="DC gain"):
        fit.fit_passives(found, op)


def test_passives_missing_fails(tmp_path):
    found, op = passives(tmp_path)
    del op["cz"]
    with pytest.raises(KeyError, match="cz"):
        fit.fit_passives(found, op)
    (tmp_path / "filt.dat").unlink()
    with pytest.raises(MeasureError, match="filt.dat"):
        fit.fit_passives(found, dict(op, cz=1e-12))


# ---------------------------------------------------------------------------
# The output shunts, on runs of the model's own form
# ---------------------------------------------------------------------------
# tests/cases/generate_fit.py SHUNT holds each device; its sweeps are
# written as model/fit.py's deck writes them, and each fit must give the
# values back.

M8_FIT = dict(zip(("is_m8", "vt_m8", "n_m8", "lam_m8"), case.CORE["m8"]))


def shunt_runs(folder):
    """The shunts' sweeps in folder, and the record that shunt_block would
    return for them."""
    folder.mkdir(exist_ok=True)
    case.shunt_sweeps(folder, fit.SHUNT_SWEEPS)
    points = np.linspace(0.05, 1.2, fit.NSH_POINTS)
    return {"volts": dict(case.SHUNT_VOLTS), "folder": str(folder),
            "nsh_c": (points, case.nsh_capacitance(points)),
            "inner": dict(case.SHUNT["inner"])}


@pytest.fixture(scope="module")
def shunts(tmp_path_factory):
    return shunt_runs(tmp_path_factory.mktemp("shunts"))


def rewrite_shunt(block, name, change):
    """One of the shunts' sweep files with change(columns) applied."""
    path = Path(block["folder"], f"sh_{name}.dat")
    names = path.read_text().splitlines()[0].split()
    columns = dict(zip(names, fit.table(path, names)))
    change(columns)
    path.write_text(case.table(list(columns), *columns.values()))


def test_ceiling(shunts):
    c = case.SHUNT
    f = fit.fit_ceiling(shunts, case.UT)
    assert f["i_r"] == near(c["i_r"], 1e-6)
    expect(f, dict(zip(("is_dt", "v_ce", "n_dt"), c["dt"])))
    expect(f, {"i_cs": c["i_cs"], "vk_cs": c["vk_cs"]})
    expect(f, dict(zip(("is_f", "vt_f", "n_f"), c["f"])))
    expect(f, dict(zip(("is_sc", "vt_sc", "n_sc", "lam_sc", "sig_sc",
                        "th_sc"), c["sc"])))
    expect(f, dict(zip(("c_nsh", "c_nshi"), c["nsh_c"][:2])))
    assert f["vt_nshi"] == pytest.approx(c["nsh_c"][2], abs=3e-3)


def test_ceiling_junction_above_vb_left_out(tmp_path):
    # NSH's sinks are read below VB (held at VSNS for the sweep): a drain
    # junction that opens above it changes nothing
    block = shunt_runs(tmp_path / "shunts")
    vb = case.SHUNT_VOLTS["vsns"]
    rewrite_shunt(block, "nsh", lambda c: c.update({"i(v_nsh)": c[
        "i(v_nsh)"] - 1e-6 * np.exp((c["v-sweep"] - vb) / 0.03)}))
    f = fit.fit_ceiling(block, case.UT)
    expect(f, dict(zip(("is_f", "vt_f", "n_f"), case.SHUNT["f"])), 1e-2)


@pytest.mark.parametrize("columns, message", [
    # MDT with the other sign: no current from VB into NSH
    ((("vb", "id_dt"), ("nsh", "id_dt")), "MDT"),
    # MDT's with the other sign beside NSH's port: nothing sunk at NSH
    ((("nsh", "id_dt"),), "NSH's sinks")])
def test_ceiling_wrong_sign_fails(tmp_path, columns, message):
    block = shunt_runs(tmp_path / "shunts")
    for name, column in columns:
        rewrite_shunt(block, name, lambda c: c.update({column: -c[column]}))
    with pytest.raises(fit.FitError, match=message):
        fit.fit_ceiling(block, case.UT)


def test_ceiling_sweep_missing_fails(tmp_path):
    block = shunt_runs(tmp_path / "shunts")
    Path(block["folder"], "sh_nsh_low.dat").unlink()
    with pytest.raises(MeasureError, match="sh_nsh_low.dat"):
        fit.fit_ceiling(block, case.UT)


def test_release(shunts):
    c = case.SHUNT
    f = fit.fit_release(shunts, case.UT, M8_FIT)
    expect(f, {k: c[k] for k in ("k_r", "k_ns", "k_ng", "k_pm", "k_sr",
                                 "i_kb", "vk_kb")})
    expect(f, dict(zip(("is_na", "vt_na", "n_na"), c["na"])))
    expect(f, dict(zip(("is_kd", "vt_kd", "n_kd", "lam_kd"), c["kd"])))
    expect(f, dict(zip(("is_pd", "vt_pd", "n_pd", "lam_pd"), c["pd"])))
    expect(f, dict(zip(("is_k", "vt_k", "n_k", "lam_k", "th_k"), c["k"])))
    expect(f, dict(zip(("is_pz", "vt_pz", "n_pz"), c["pz"])))
    expect(f, dict(zip(("is_lh", "vt_lh", "n_lh"), c["lh"])))
    assert {k: f[f"c_{k}"] for k in ("rlk", "rlp", "rlm")} == c["inner"]


def test_release_with_m8_off_fails(shunts):
    # M8 read at half its width: the replicas come out twice as wide, and
    # at a tenth of it far off
    m8 = dict(M8_FIT, is_m8=0.5 * M8_FIT["is_m8"])
    f = fit.fit_release(shunts, case.UT, m8)
    assert f["k_r"] == near(2 * case.SHUNT["k_r"], 1e-3)
    with pytest.raises(fit.FitError, match="replicas"):
        fit.fit_release(shunts, case.UT, dict(M8_FIT, vt_m8=0.2))


@pytest.mark.parametrize("name, column, error, message", [
    # MR1 with its source's sign; MPM garbled; MKB and MLH with the other
    # sign
    ("rlg", "id_r1", fit.FitError, "replicas"),
    ("fire", "id_pm", MeasureError, "id_pm"),
    ("fire", "id_kb", fit.FitError, "MKB"),
    ("fire", "id_lh", fit.FitError, "MLH")])
def test_release_bad_sweep_fails(tmp_path, name, column, error, message):
    block = shunt_runs(tmp_path / "shunts")

    def change(c):
        if column == "id_pm":
            c[column][10] = float("nan")
        else:
            c[column] = -c[column]

    rewrite_shunt(block, name, change)
    with pytest.raises(error, match=message):
        fit.fit_release(block, case.UT, M8_FIT)


def test_shunts_beside_m8(shunts):
    # the replicas and VR's diode at VSNS along the core's VSET and VB
    # sweeps; MDT from VB, which with NSH's sinks fixed is all that moves
    # NSH's port
    v = case.SHUNT_VOLTS
    beside = fit.shunt_beside(shunts)
    x = fit.shunt_sweep(shunts, "vset")[0]
    xb = fit.shunt_sweep(shunts, "vb")[0]
    at = {**{k: np.full_like(x, value) for k, value in v.items()},
          "vset": x}
    reads = case.shunt_reads(at)
    assert beside["vset"] == pytest.approx(
        reads["id:r1"] + reads["id:r2"] + case.SHUNT["i_r"], rel=1e-6)
    assert beside["vb_sink"] == pytest.approx(
        case.detector(xb, v["vsns"], v["nsh"]), rel=1e-5, abs=1e-15)
    assert np.ptp(beside["vb"]) < 1e-6 * np.max(beside["vb"])


def test_shunts_beside_m8_holds_the_junction(tmp_path):
    # a current from NSH into VB that MDT's channel does not carry (its
    # drain junction, VB far below NSH) counts in VB's other sink
    block = shunt_runs(tmp_path / "shunts")
    extra = {}

    def change(c):
        extra["a"] = 2e-5 * np.exp(-c["v-sweep"] / 0.05)
        c["i(v_nsh)"] = c["i(v_nsh)"] + extra["a"]

    rewrite_shunt(block, "vb", change)
    beside = fit.shunt_beside(block)
    xb = fit.shunt_sweep(block, "vb")[0]
    v = case.SHUNT_VOLTS
    assert beside["vb_sink"] == pytest.approx(
        case.detector(xb, v["vsns"], v["nsh"]) + extra["a"]
        - float(np.interp(v["vb"], xb, extra["a"])), rel=1e-4, abs=1e-13)


def test_fvf_without_what_the_shunts_draw(tmp_path, monkeypatch):
    # the shunts' currents added at VSNS and VB: M8 comes back only with
    # them taken out, and VB's sinks go to the CTEU's fit as before
    block = core(tmp_path / "core")
    x = core_sweep_x(block, "vset")
    xb = core_sweep_x(block, "vb")
    beside = {"vset": 3.1e-6 + 2e-6 * (1.5 - x),
              "vb": np.full_like(xb, 2.7e-6),
              "vb_sink": 0.4e-6 * np.exp((xb - 1.5) / 0.08)}
    _, (_, rest, *_), _ = fvf_given(block, monkeypatch)
    rewrite(block, "vset", lambda c: c.update(
        {"i(v_vsns)": c["i(v_vsns)"] - beside["vset"]}))
    rewrite(block, "vb", lambda c: c.update(
        {"i(v_vsns)": c["i(v_vsns)"] - beside["vb"],
         "i(v_vb)": c["i(v_vb)"] - beside["vb_sink"]}))
    f, (_, rest_with, *_), _ = fvf_given(block, monkeypatch, beside)
    expect(f, dict(zip(("is_m8", "vt_m8", "n_m8", "lam_m8"),
                       case.CORE["m8"])))
    assert rest_with[2] == pytest.approx(rest[2], rel=1e-6, abs=1e-13)
    f, _, _ = fvf_given(block, monkeypatch)
    assert abs(f["is_m8"] / case.CORE["m8"][0] - 1) > 0.1


def test_fvf_beside_of_other_length_fails(block, monkeypatch):
    xb = core_sweep_x(block, "vb")
    beside = {"vset": np.zeros(5), "vb": np.zeros_like(xb),
              "vb_sink": np.zeros_like(xb)}
    with pytest.raises(fit.FitError, match="beside M8, vset"):
        fvf_given(block, monkeypatch, beside)


def test_cteu_runs_without_what_the_shunts_draw(block):
    plain = fit.cteu_runs(block)
    less = fit.cteu_runs(block, lambda vb: 1e-6 + 2e-6 * vb)
    assert less["sink"] == pytest.approx(
        plain["sink"] - 1e-6 - 2e-6 * plain["vb"], rel=1e-9, abs=1e-15)


def core_sweep_x(block, name):
    return fit.core_sweep(block, name)[0]


def fvf_given(block, monkeypatch, beside=None):
    """fit_fvf with fit_cteu standing in by its known answer; the fit,
    fit_cteu's arguments and its keywords."""
    given = []

    def cteu(*arguments, **keywords):
        given.append((arguments, keywords))
        return dict(CTEU_FIT)

    monkeypatch.setattr(fit, "fit_cteu", cteu)
    amplifier = {"i_tail": case.CORE["i_tail"], "k_m7": case.CORE["k_m7"],
                 "i_ebn": case.CTEU["i_ebn"],
                 **dict(zip(("is_ld", "vt_ld", "n_ld", "lam_ld"),
                            case.CORE["load"]))}
    f = fit.fit_fvf(block, case.UT, amplifier, m7_at_rest(), beside)
    (arguments, keywords), = given
    return f, arguments, keywords


# the shunts' small fits -----------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_fire_level(order):
    # the shunt rises through 1 mA as VSET falls, read in either order
    vset = np.linspace(0.70, 0.95, 126)[::order]
    shunt = 4e-3 * np.clip((0.88 - vset) / 0.1, 0, None) ** 1.5
    level = 0.88 - 0.1 * 0.25 ** (1 / 1.5)
    assert fit.fire_level(vset, shunt) == pytest.approx(level, abs=1e-4)


@pytest.mark.parametrize("shunt", [
    lambda v: 1e-4 * (0.95 - v),                          # never reaches
    lambda v: 5e-3 + 0 * v,                               # always above
    lambda v: 2e-3 * (np.abs(v - 0.8) < 0.05)])           # rises twice
def test_fire_level_without_one_rise_fails(shunt):
    vset = np.linspace(0.70, 0.95, 126)
    with pytest.raises(fit.FitError, match="rise once"):
        fit.fire_level(vset, shunt(vset))


def test_ratio():
    shape = np.linspace(1e-7, 1e-5, 30)
    assert fit.fit_ratio(4.06 * shape, shape, "x", 1e-9) == near(4.06)
    with pytest.raises(fit.FitError, match="ratio"):
        fit.fit_ratio(-4.06 * shape, shape, "x", 1e-9)
    with pytest.raises(fit.FitError, match="rms"):
        fit.fit_ratio(4.06 * shape * (1 + shape / 1e-5), shape, "x", 1e-9)
    with pytest.raises(fit.FitError, match="29 currents"):
        fit.fit_ratio(shape[1:], shape, "x", 1e-9)


@pytest.mark.parametrize("mobility", [False, True])
def test_diode(mobility):
    device = (5.5e-7, 0.557, 1.30, 0.0, 0.0, 0.9 if mobility else 0.0)
    v = np.linspace(0.3, 1.3, 60)
    current = case.ekv(v, v, *device)
    found = fit.fit_diode(v, current, case.UT, 1e-10, mobility=mobility)
    assert found == pytest.approx(device, rel=1e-3, abs=1e-9)


def test_diode_bad_data_fails():
    v = np.linspace(0.3, 1.3, 60)
    current = case.ekv(v, v, 5.5e-7, 0.557, 1.30)
    with pytest.raises(fit.FitError, match="no current"):
        fit.fit_diode(v, -current, case.UT, 1e-10)
    current[4] = float("nan")
    with pytest.raises(fit.FitError, match="60 currents"):
        fit.fit_diode(v, current, case.UT, 1e-10)


def test_copy_with_its_mirror_in_triode():
    # the mirror's drain runs down to 0.1 V: its triode and length
    # modulation come from the diode's own equation
    device = (7.4e-7, 0.372, 1.91, 0.3, 0.0, 0.0)
    v = np.linspace(0.4, 1.2, 50)
    drain = np.linspace(1.4, 0.1, 50)
    found, k = fit.fit_copy(v, case.ekv(v, v, *device), drain,
                            4.06 * case.ekv(v, drain, *device), case.UT,
                            1e-10)
    assert found == pytest.approx(device, rel=1e-3)
    assert k == near(4.06)


def test_copy_without_its_mirror_fails():
    v = np.linspace(0.4, 1.2, 50)
    current = case.ekv(v, v, 7.4e-7, 0.372, 1.91, 0.3)
    with pytest.raises(fit.FitError, match="mirror"):
        fit.fit_copy(v, current, v, -current, case.UT, 1e-10)
    with pytest.raises(fit.FitError, match="49 currents"):
        fit.fit_copy(v, current, v, current[1:], case.UT, 1e-10)


def test_knee():
    v = np.linspace(0.0, 1.2, 61)
    found = fit.fit_knee(v, 1.09e-6 * np.tanh(v / 0.085), 1e-8, "MKB")
    assert found == pytest.approx((1.09e-6, 0.085), rel=1e-4)
    with pytest.raises(fit.FitError, match="MKB: sinks nothing"):
        fit.fit_knee(v, -1.09e-6 * np.tanh(v / 0.085), 1e-8, "MKB")


def test_detector_from_either_sweep():
    # V_CE, not MDT's threshold: the current is a function of M8's Vsd
    i_s, v_ce, n = case.SHUNT["dt"]
    vb = np.linspace(0.9, 1.5, 61)
    current = case.detector(vb, 1.5, 0.0)
    f = fit.fit_detector(vb, 1.5, np.zeros_like(vb), current, case.UT)
    expect(f, {"is_dt": i_s, "v_ce": v_ce, "n_dt": n})
    # the same currents with VSNS 0.1 V lower: M8's Vsd reads 0.1 V less
    # at each point, and so does V_CE
    f = fit.fit_detector(vb, 1.4, np.zeros_like(vb), current, case.UT)
    assert f["v_ce"] == pytest.approx(v_ce - 0.1, abs=1e-6)


def test_nsh_sinks_without_current_fails():
    nsh = np.linspace(0.0, 1.2, 121)
    with pytest.raises(fit.FitError, match="nothing sunk"):
        fit.fit_nsh_sinks(nsh, -case.nsh_sinks(nsh), case.UT, 1e-9, 1.5)
    with pytest.raises(fit.FitError, match="120 currents"):
        fit.fit_nsh_sinks(nsh, case.nsh_sinks(nsh)[1:], case.UT, 1e-9, 1.5)


def charge(**values):
    """A device's kit values, every one zero but those given, the s row
    being what the others leave."""
    found = {k: 0.0 for k in fit.CHARGE}
    found.update(values)
    return found


def test_node_capacitance():
    # a diode at N: its g and d rows and columns, its overlap to the
    # source and its drain junction; a gate at N: its gate row and both
    # overlaps; a source at N (a follower): the s row's own entry
    diode = ({"d": "n", "g": "n", "s": "vss", "b": "vss"},
             charge(cgg=10e-15, cgd=-1e-15, cdg=-3e-15, cdd=2e-15,
                    cgso=0.7e-15, cgdo=0.5e-15, capbd=1.9e-15))
    gate = ({"d": "out", "g": "n", "s": "vss", "b": "vss"},
            charge(cgg=300e-15, cgd=-20e-15, cgso=23e-15, cgdo=24e-15,
                   capbd=50e-15))
    source = ({"d": "vin", "g": "x", "s": "n", "b": "vss"},
              charge(cgs=-5e-15, cds=-1e-15, cbs=-2e-15, capbs=3e-15))
    expected = (10 - 1 - 3 + 2 + 0.7 + 1.9) + (300 + 23 + 24) + (8 + 3)
    total = fit.node_capacitance("n", [diode, gate, source])
    assert total == pytest.approx(expected * 1e-15, rel=1e-9)
    with pytest.raises(fit.FitError, match="no capacitance"):
        fit.node_capacitance("m", [diode, gate, source])


def test_shunt_capacitances():
    held = ["vsns", "rla", "rlf", "rlz", "rlg", "voc", "vsh"]
    c = np.diag([1e-12, 60e-15, 250e-15, 5e-15, 21e-15, 50e-15, 80e-15])
    c[0, 4] = c[4, 0] = -18e-15
    f = fit.shunt_capacitances(c, held)
    assert f == {"c_rla": near(60e-15), "c_rlf": near(250e-15),
                 "c_rlz": near(5e-15), "c_voc": near(50e-15),
                 "c_vsh": near(80e-15), "c_rlgs": near(18e-15),
                 "c_rlg": near(3e-15)}
    with pytest.raises(fit.FitError, match="no port VSH"):
        fit.shunt_capacitances(c[:-1, :-1], held[:-1])


def test_shunt_devices_of_the_ip(tmp_path):
    # the schematic core as the ip folder holds it
    path = tmp_path / "cells.spice"
    path.write_text("".join(Path(fit.IP, f"{cell}.sp").read_text()
                            for cell in ("pr_core", "pr_fvf", "pr_ea",
                                         "pr_bias", "pr_ssf", "pr_ceiling",
                                         "pr_release")))
    roles, inner = fit.shunt_devices(path)
    assert inner == {"rlk": "xrel.rlk", "rlp": "xrel.rlp",
                     "rlm": "xrel.rlm"}
    names = {role: [d["name"] for d in found]
             for role, found in roles.items()}
    assert names == {"r2": ["xrel.xmr2"], "kd": ["xrel.xmkd"],
                     "ns": ["xrel.xmns"], "ng": ["xrel.xmng"],
                     "pd": ["xrel.xmpd"], "pm": ["xrel.xmpm"],
                     "k": ["xrel.xmk"], "kb": ["xrel.xmkb"],
                     "sr": ["xrel.xmsh"], "na": ["xrel.xmna"],
                     "r1": ["xrel.xmr1"], "pz": ["xrel.xmpz"],
                     "lh": ["xrel.xmlh"],
                     "dt": ["xceil.xmdt"], "vr": ["xceil.xmr1"],
                     "sc": ["xceil.xmsh"]}
    assert roles["sr"][0]["model"] == "sky130_fd_pr__nfet_01v8"
    assert fit.device_vector(roles["pd"][0]) == \
        "@m.x1.xrel.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]"


SHUNT_FLAT = """\
.subckt pr_core VIN VSNS VSS VB VSET NSH VSH RLA RLF RLZ RLG VOC
X0 RK VSET VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1
X1 RK RK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
X2 RK RLF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4
X3 RP RK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
X4 RP RK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
X5 RP RP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X6 RM RP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
X7 RM RM VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.6
X8 RM NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
X9 VOC RM VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.6
X10 RLA RLA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X11 RLA RLG VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1
X12 RLF RLZ VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X13 NSH VR VB VB sky130_fd_pr__pfet_01v8_lvt w=6 l=1
X14 RN1 VR VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1
X15 VSH NSH VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1
X16 RLF RP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
.ends
"""


def test_shunt_devices_flat(tmp_path):
    # as extracted: one cell, MNG's fingers apart; MPM and MLH on one
    # gate, told apart by their channels
    path = tmp_path / "cells.spice"
    path.write_text(SHUNT_FLAT)
    roles, inner = fit.shunt_devices(path)
    assert inner == {"rlk": "rk", "rlp": "rp", "rlm": "rm"}
    assert [d["name"] for d in roles["ng"]] == ["x3", "x4"]
    assert [d["name"] for d in roles["pm"]] == ["x6"]
    assert [d["name"] for d in roles["lh"]] == ["x16"]
    assert [d["name"] for d in roles["vr"]] == ["x14"]


@pytest.mark.parametrize("change, message", [
    # no diode at RLK; MLH drawn into RLM, a finger of MPM; MPM's gate off
    # RLP, MLH left on it; MNG's fingers on two drains; MR2 into a port
    (lambda t: t.replace("X1 RK RK", "X1 RK RP"), "no MKD"),
    (lambda t: t.replace("X16 RLF RP", "X16 RM RP"), "no MLH"),
    (lambda t: t.replace("X6 RM RP", "X6 RM RQ"), "no MPM"),
    (lambda t: t.replace("X4 RP RK", "X4 RQ RK"), "RLP is"),
    (lambda t: t.replace("X0 RK", "X0 VB"), "no MR2"),
    (lambda t: t.replace("X13 NSH VR VB", "X13 NSH VR VSNS"), "no MDT")])
def test_shunt_devices_wrong_fails(tmp_path, change, message):
    path = tmp_path / "cells.spice"
    path.write_text(change(SHUNT_FLAT))
    with pytest.raises(fit.FitError, match=message):
        fit.shunt_devices(path)


def test_bleed_devices_of_the_ip(tmp_path):
    # the schematic core as the ip folder holds it: MK1 and MK3 by their
    # upper devices; M1 and M2 over the tail are not bleeds
    path = tmp_path / "cells.spice"
    path.write_text("".join(Path(fit.IP, f"{cell}.sp").read_text()
                            for cell in ("pr_core", "pr_fvf", "pr_ea",
                                         "pr_bias", "pr_ssf", "pr_ceiling",
                                         "pr_release")))
    roles = fit.bleed_devices(path)
    assert {role: [d["name"] for d in found]
            for role, found in roles.items()} == {"k1": ["xea.xmk1"],
                                                  "k3": ["xea.xmk3"]}
    assert fit.device_vector(roles["k1"][0]) == \
        "@m.x1.xea.xmk1.msky130_fd_pr__nfet_01v8[id]"


BLEED_FLAT = """\
.subckt pr_core VDDEA VSS VFB VREF VSET VC
X0 VSET VFB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 VC VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
X3 NK1 NB VSET VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
X4 VSS NB NK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
X5 VC NB NK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
X6 NK2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
X7 VSET VSET VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=9 l=2.5
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
X9 VSS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
.ends
"""


def test_bleed_devices_flat(tmp_path):
    # as extracted: one cell, MK1's drain and source as the extractor
    # names them, dummies beside the bleeds
    path = tmp_path / "cells.spice"
    path.write_text(BLEED_FLAT)
    roles = fit.bleed_devices(path)
    assert [d["name"] for d in roles["k1"]] == ["x3"]
    assert [d["name"] for d in roles["k3"]] == ["x5"]


@pytest.mark.parametrize("change, message", [
    # MK2 on a gate of its own; MK4 gone; MK1 into a port; MK3 a PMOS
    (lambda t: t.replace("X4 VSS NB NK1", "X4 VSS NC NK1"), "no MK1"),
    (lambda t: t.replace("X6 NK2 NB VSS VSS", "X6 NK2 NB NK2 VSS"),
     "no MK3"),
    (lambda t: t.replace("X3 NK1 NB VSET", "X3 VFB NB VSET"), "no MK1"),
    (lambda t: t.replace("X5 VC NB NK2 VSS sky130_fd_pr__nfet_01v8",
                         "X5 VC NB NK2 VSS sky130_fd_pr__pfet_01v8"),
     "no MK3 \\(the bleed at VC\\)")])
def test_bleed_devices_wrong_fails(tmp_path, change, message):
    path = tmp_path / "cells.spice"
    path.write_text(change(BLEED_FLAT))
    with pytest.raises(fit.FitError, match=message):
        fit.bleed_devices(path)


def test_nsh_sinks():
    # read up to 0.1 V below VB: a junction current above it is left out
    c = case.SHUNT
    nsh = np.linspace(0.0, 1.2, 121)
    sink = case.nsh_sinks(nsh) + 1e-6 * (nsh > 1.0)
    f = fit.fit_nsh_sinks(nsh, sink, case.UT, 1e-9, 1.1)
    expect(f, {"i_cs": c["i_cs"], "vk_cs": c["vk_cs"]})
    expect(f, dict(zip(("is_f", "vt_f", "n_f"), c["f"])))


def test_shunt_sweep_spans_follow_the_held_voltages():
    # VSNS 1.5, VB 1.1, VSET 0.929, RLF 0.716, RLA 0.703, RLG 0.929,
    # VIN 1.8, VSH 1.5
    v = case.SHUNT_VOLTS
    sweeps = {s[0]: s for s in fit.SHUNT_SWEEPS}
    lines = {name: fit.sweep_line(s[2], v) for name, s in sweeps.items()}
    assert lines["vb"] == fit.sweep_line(fit.CORE_SPANS["vb"], v)
    assert lines["vset"] == fit.sweep_line(fit.CORE_SPANS["vset"], v)
    assert lines["nsh"] == lines["nsh_low"] == "v_nsh 0 1.2 0.01"
    assert lines["fire"] == "v_vset 0.679 0.959 0.002"
    assert lines["rlf"] == "v_rlf 0.416 0.916 0.005"
    assert lines["rla"] == "v_rla 0.403 1.003 0.005"
    assert lines["rlg"] == "v_rlg 0.679 1.229 0.005"
    assert lines["rlz"] == "v_rlz 0.8 1.8 0.01"
    assert lines["bleed_vset"] == "v_vset 0 1.45 0.01"
    assert lines["bleed_vc"] == "v_vc 0 1.45 0.01"
    assert fit.held_level(sweeps["nsh"][1], v) == ("v_vb", 1.5)
    assert fit.held_level(sweeps["nsh_low"][1], v) == ("v_vsh", 1.1)


def test_inner_capacitances(tmp_path, monkeypatch):
    # the devices on RLK, RLP and RLM read where the shunt fires; a device
    # off them (MR1) is not read
    path = tmp_path / "cells.spice"
    path.write_text(SHUNT_FLAT)
    roles, inner = fit.shunt_devices(path)
    decks = []

    def run(deck, folder, osdi=None, outputs=()):
        decks.append(deck)
        lines = []
        for k, line in enumerate(deck.splitlines()):
            if line.startswith("print @m"):
                value = 1e-15 * (1 + k % 7) if "[cgg]" in line else 0.0
                lines.append(f"{line[6:]} = {value:.6e}")
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(fit, "run", run)

    class Setup:
        core = ["vin", "vsns", "vss"]
        blocks = []

        class hierarchy:
            @staticmethod
            def reg_nets(cell):
                return ["vin", "vsns", "vss"]

        @staticmethod
        def sub(name):
            return str(tmp_path / name)

    found = fit.inner_capacitances(Setup, {"vin": 1.8, "vsns": 1.5},
                                   0.8123, roles, inner)
    deck = decks[0]
    assert "alter v_vset dc=0.8123" in deck
    assert "@m.x1.x3.msky130_fd_pr__nfet_01v8[cgg]" in deck
    assert "@m.x1.x11." not in deck
    # each node: the cgg of the devices whose gate is on it
    for net, gates in (("rlk", ("x1", "x3", "x4")),
                       ("rlp", ("x5", "x6", "x16")),
                       ("rlm", ("x7", "x9"))):
        expected = 0.0
        for k, line in enumerate(deck.splitlines()):
            if "[cgg]" in line and any(f"x1.{g}.m" in line
                                       for g in gates):
                expected += 1e-15 * (1 + k % 7)
        assert found[net] == pytest.approx(expected, rel=1e-6), net
