# ---------------------------------------------------------------------------
# generate_fit.py  Writes the block responses that test_fit.py reads
# ---------------------------------------------------------------------------
"""Every fit_*.txt and fit_*.sp file beside this one is written here; run it
to renew them.  The blocks of the model fit (pr_core's sweeps, pr_pass's
grid, the filter's response) are built here too, by the tests, in a
folder of their own.

usage: python3 tests/cases/generate_fit.py [FOLDER]

Tables copy the ngspice wrdata layout (wr_singlescale, wr_vecnames).
test_fit.py derives its expected values from the constants below, not
from these files.
"""

import re
import sys
from pathlib import Path

import numpy as np

from generate import decades, table

# One-pole block: H = GAIN / (1 + j f / POLE), both signs of GAIN
GAIN, POLE = 40.0, 2.5e5
# Two poles a decade apart: not a one-pole block
SECOND_POLE = 2.5e6

# A device of the model's own form (model/fit.py mos): is, vt, n, lam
DEVICE = (2.0e-6, 0.45, 1.35, 0.08)
TEMP = 27.0
UT = 8.617333262e-5 * (TEMP + 273.15)

# Input pair: I(VSET) - I(VC) = TAIL tanh((VFB - VREF - VOS)/(2 N_IN Ut))
TAIL, N_IN, VOS, VREF = 3.0e-6, 1.6, 2.0e-3, 0.75

# Divider pr_fb: halves XRU and XRL (Ohm), unequal so that an exchange
# shows, VFB's own capacitance with VSNS held (F), read at AC_FREQUENCY
# (Hz); VSNS (V), and RF (Ohm) from VSNS to VDDEA of the filter
R_RU, R_RL, C_FB, AC_FREQUENCY = 600e3, 400e3, 30e-15, 1e6
VSNS, RF, VDDEA = 1.5, 11e3, 1.47

# A gate's capacitance over Vgs, the model's form: C0 + C1 / (1 +
# exp(-(Vgs - VT) / (2 N Ut))); and the sweep it is read along
GATE = {"c0": 110e-15, "c1": 90e-15, "vt": 0.55, "n": 1.6}
GATE_VGS = (0.05, 0.9, 12)

# Matrices along the gate sweeps: GATE_COUNT points, the ports driven at
# each as in model/fit.py GATE_SWEEPS, and no two entries alike (see
# gate_entry), so that a row read for a column shows
GATE_PORTS = {"vset": ("vset", "vsns", "vddea"), "vc": ("vc", "vddea")}
GATE_COUNT = 4

# The CTEU of pr_fvf in the model's form (model/fit.py fit_cteu): MB4A's
# current at VB's own voltage VB0, its knee and length modulation, and
# MB4B, two of MEBN's units, with the same shape from GB; MEN (is, vt, n,
# lam, th) and MES at K_ES; ME (is, vt, n) with BO_E, its body at
# VDDEA; the GE sweeps at VB levels with ES at its own voltage, and at
# lowered ES with VB at its own; and MEB (is, vt, n) with MEBN's current
CTEU = {"mb4a": 0.6e-6, "vk_b": 0.03, "lam_b": 0.2,
        "en": (1.6e-6, 0.64, 1.45, 0.25, 1.2), "k_es": 16.0,
        "me": (3e-6, 0.55, 1.8), "bo_e": 0.25,
        "vddea": 1.45, "es": 1.448, "vb0": 1.1, "gb": 1.065,
        "vb_levels": (0.1, 0.5, 1.1), "es_levels": (1.3, 1.15),
        "meb": (15e-6, 0.5, 1.8), "i_ebn": 1.1e-6}
CTEU_POINTS = 40

# Load step deck: 10 uA to 3 mA in 100 ns at 10 us, back at 30 us
STEP = {"light": 10e-6, "heavy": 3e-3, "rise": (10e-6, 10.1e-6),
        "fall": (30e-6, 30.1e-6)}


def softplus(x):
    return np.maximum(x, 0.0) + np.log1p(np.exp(-np.abs(x)))


def device_current(vgs, vds):
    i_s, vt, n, lam = DEVICE
    xf = (vgs - vt) / (n * UT)
    xr = xf - vds / UT
    return i_s * (softplus(xf / 2) ** 2 - softplus(xr / 2) ** 2) * (
        1 + lam * np.abs(vds))


def mos(vgs, vds, p):
    """The model's EKV current, p = (is, vt, n, lam, th)."""
    i_s, vt, n, lam, th = p
    xf = (vgs - vt) / (n * UT)
    xr = xf - vds / UT
    ff = softplus(xf / 2)
    return i_s * (ff ** 2 - softplus(xr / 2) ** 2) * (
        1 + lam * np.abs(vds)) / (1 + th * 2 * n * UT * ff)


def cteu_point(ge, es):
    """ME's current and EN where ME and the MEN diode carry one current,
    by bisection on EN."""
    c = CTEU
    en = c["en"]
    i_s, vt, n = c["me"]
    vgs = es - ge - c["bo_e"] * (c["vddea"] - es)
    low, high = np.zeros_like(ge), np.full_like(ge, 3.0)
    for _ in range(80):
        v = 0.5 * (low + high)
        more = mos(vgs, es - v, (i_s, vt, n, 0.0, 0.0)) > mos(v, v, en)
        low, high = np.where(more, v, low), np.where(more, high, v)
    v = 0.5 * (low + high)
    return mos(v, v, en), v


def cteu_sink(vb, ven):
    """VB's sinks: MB4A and MB4B on their knee and MES's copy of MEN."""
    c = CTEU
    shape = np.tanh(vb / c["vk_b"]) * (1 + c["lam_b"] * vb)
    rest = np.tanh(c["vb0"] / c["vk_b"]) * (1 + c["lam_b"] * c["vb0"])
    return c["mb4a"] * shape / rest + 2 * c["i_ebn"] * shape / (
        1 + c["lam_b"] * c["gb"]) + c["k_es"] * mos(ven, vb, c["en"])


def cteu_runs():
    """The GE sweeps as fit_cteu takes them, and the VB sweep at GE's own
    voltage: (runs, (VB, ME's current there, sink, EN))."""
    c = CTEU
    ge = np.linspace(c["gb"] - 0.8, c["vddea"], CTEU_POINTS)
    levels = [(c["es"], vb) for vb in c["vb_levels"]] + \
        [(es, c["vb0"]) for es in c["es_levels"]]
    runs = {k: [] for k in ("ge", "es", "vb", "i_es", "sink", "en")}
    for es, vb in levels:
        i_e, ven = cteu_point(ge, np.full_like(ge, es))
        for key, value in (("ge", ge), ("es", np.full_like(ge, es)),
                           ("vb", np.full_like(ge, vb)), ("i_es", i_e),
                           ("sink", cteu_sink(vb, ven)), ("en", ven)):
            runs[key].append(value)
    runs = {k: np.concatenate(v) for k, v in runs.items()}
    vb = np.linspace(0.05, 1.5, CTEU_POINTS)
    i_rest, ven = cteu_point(np.array([c["gb"]]), np.array([c["es"]]))
    return runs, (vb, float(i_rest[0]), cteu_sink(vb, ven[0]),
                  np.full_like(vb, ven[0]))


def gb_sweep():
    """MEB's Vsg and the current into GB, I_EBN less MEB's diode current."""
    vsg = np.linspace(0.0, 0.7, 71)
    return vsg, CTEU["i_ebn"] - mos(vsg, vsg, (*CTEU["meb"], 0.0, 0.0))


# ---------------------------------------------------------------------------
# Blocks of the model fit, from the equations of model/pr_ldo.va
# ---------------------------------------------------------------------------

def ekv(vgs, vds, i_s, vt, n, lam=0.0, sig=0.0, th=0.0):
    """The model's drain current, every term."""
    xf = (vgs - vt + sig * vds) / (n * UT)
    xr = xf - vds / UT
    ff = softplus(xf / 2)
    return i_s * (ff ** 2 - softplus(xr / 2) ** 2) * (1 + lam * np.abs(vds)) \
        / (1 + th * 2 * n * UT * ff)


def onset(vgs, vt, n):
    """A gate's channel part per farad of C: 1 / (1 + exp(-xf/2))."""
    return 1 / (1 + np.exp(-0.5 * (vgs - vt) / (n * UT)))


# pr_core's ports held near the regulator's at tt; the CTEU's are CTEU's
CORE_VOLTS = {"vin": 1.8, "vsns": 1.5, "vddea": CTEU["vddea"], "vref": VREF,
              "vfb": 0.7512, "ibias": 0.673, "vg": 1.36, "vc": 0.94,
              "vb": CTEU["vb0"], "xd": 0.443, "xg": 0.443, "slice": 0.571,
              "vset": 0.929, "ge": CTEU["gb"], "gb": CTEU["gb"],
              "es": CTEU["es"]}

# pr_core's devices: pair, loads (is, vt, n, lam) and cross pair at BETA_X,
# the bleeds at VSET and VC (I_BL each, on the knee VK_BL), M7 at K_M7 of a
# load; M8; MB4A at K_MB4A of MB5 with the CTEU's knee and length
# modulation, MB4B two of MEBN's units; the CTEU as CTEU; follower M10,
# M11, MB3 and MBX with their knees, MSD and MBXF; the bias diode and the
# legs from VIN.  The values are near the fit's at tt, with the loads' and
# M8's slope factors apart, so that one read for the other shows; the
# bleeds carry a third of M7's current between them (half at tt).
CORE = {"i_tail": 3.2e-6, "n_in": 1.9, "vos": 1.4e-3,
        "load": (4.3e-7, 0.43, 1.5, 1.1), "beta_x": 0.75, "k_m7": 0.15,
        "i_bl": 5.3e-8, "vk_bl": 0.081,
        "m8": (2.4e-6, 0.475, 2.0, 0.43), "k_mb4a": 0.88,
        "m10": (3.8e-5, 0.41, 1.85, 0.43), "m11": (7.6e-6, 0.49, 1.25, 1.17),
        "i_mb3": 4.6e-6, "vk_3": 0.11, "i_mbx": 2.6e-6, "vk_x": 0.17,
        "sd": (2.3e-6, 0.59, 1.39), "k_bxf": 0.22,
        "bi": (3.0e-7, 0.56, 1.33), "i_vin": 2.6e-6}


def me_current(ge, es, vddea):
    """ME's current and EN, as cteu_point, at any VDDEA."""
    c = CTEU
    en = c["en"]
    i_s, vt, n = c["me"]
    ge, es = np.broadcast_arrays(np.asarray(ge, dtype=float),
                                 np.asarray(es, dtype=float))
    vgs = es - ge - c["bo_e"] * (vddea - es)
    low, high = np.zeros_like(ge), np.full_like(ge, 3.0)
    for _ in range(80):
        v = 0.5 * (low + high)
        more = mos(vgs, es - v, (i_s, vt, n, 0.0, 0.0)) > mos(v, v, en)
        low, high = np.where(more, v, low), np.where(more, high, v)
    v = 0.5 * (low + high)
    return mos(v, v, en), v


def bleed(port, i_bl=CORE["i_bl"]):
    """A bleed's current at its port's voltage: I_BL on its knee."""
    return i_bl * np.tanh(np.asarray(port, dtype=float) / CORE["vk_bl"])


def core_currents(v, i_bl=CORE["i_bl"]):
    """Current into pr_core at each port (A), its ports at v (V, by port;
    numbers or arrays of one length); i_bl, each bleed's current (0: an
    amplifier without them)."""
    c, e = CORE, CTEU
    load = c["load"]
    i1 = c["i_tail"] / (1 + np.exp(-(v["vfb"] - v["vref"] - c["vos"])
                                   / (c["n_in"] * UT)))
    up_set, up_c = v["vddea"] - v["vset"], v["vddea"] - v["vc"]
    l_set = ekv(up_set, up_set, *load) + c["beta_x"] * ekv(up_c, up_set,
                                                            *load)
    l_c = ekv(up_c, up_c, *load) + c["beta_x"] * ekv(up_set, up_c, *load)
    i7 = c["k_m7"] * ekv(up_c, v["vddea"], *load)
    m8 = ekv(v["vsns"] - v["vset"], v["vsns"] - v["vb"], *c["m8"])
    up_gb = v["vddea"] - v["gb"]
    meb = ekv(up_gb, up_gb, *e["meb"])
    i_e, ven = me_current(v["ge"], v["es"], v["vddea"])
    knee_b = np.tanh(v["vb"] / e["vk_b"])
    sinks = (c["k_mb4a"] * i7 + 2 * e["i_ebn"] / (1 + e["lam_b"] * v["gb"])) \
        * knee_b * (1 + e["lam_b"] * v["vb"]) + \
        e["k_es"] * mos(ven, v["vb"], e["en"])
    m10 = ekv(v["vg"] - v["vb"], v["vg"] - v["xd"], *c["m10"])
    m11 = ekv(v["xg"], v["vg"], *c["m11"])
    mb3 = c["i_mb3"] * np.tanh((v["vin"] - v["vg"]) / c["vk_3"])
    xd_sinks = c["i_mbx"] * np.tanh(v["xd"] / c["vk_x"]) + \
        c["k_bxf"] * ekv(v["slice"], v["xd"], *c["sd"])
    found = {"vin": mb3 + c["i_vin"] * np.tanh(v["vin"] / c["vk_3"]),
             "vsns": m8, "vddea": l_set + l_c + i7 + meb, "vref": 0.0,
             "vfb": 0.0, "ibias": ekv(v["ibias"], v["ibias"], *c["bi"]),
             "vg": m10 + m11 - mb3,
             "vc": c["i_tail"] - i1 - l_c + bleed(v["vc"], i_bl),
             "vb": sinks - m8, "xd": xd_sinks - m10, "xg": 0.0,
             "slice": ekv(v["slice"], v["slice"], *c["sd"]),
             "vset": i1 - l_set + bleed(v["vset"], i_bl), "ge": 0.0,
             "gb": e["i_ebn"] * np.tanh(v["gb"] / e["vk_b"]) - meb,
             "es": i_e}
    size = max(np.size(x) for x in v.values())
    return {k: np.broadcast_to(np.asarray(x, dtype=float), (size,)).copy()
            if size > 1 else float(np.squeeze(x)) for k, x in found.items()}


def six(value):
    """A level as a deck writes it, six figures."""
    return float(f"{value:.6g}")


def core_sweeps(folder, sweeps, volts=None, i_bl=CORE["i_bl"]):
    """pr_core's DC sweeps as model/fit.py's deck writes them, one file a
    sweep: sweeps holds (name, hold, sweep, reads) as fit.CORE_SWEEPS, its
    levels and spans functions of the held voltages.  The currents are the
    sources' own, the negative of the core's; the read "en" is EN's
    voltage, in the column v_en.  i_bl is each bleed's current."""
    volts = dict(CORE_VOLTS if volts is None else volts)
    for name, hold, sweep, reads in sweeps:
        v = dict(volts)
        if hold:
            source, level = hold(volts)
            v[source[2:]] = six(level)
        source, low, high, step = sweep(volts)
        low, high = six(low), six(high)
        x = low + step * np.arange(int(round((high - low) / step)) + 1)
        v = {k: np.full_like(x, value) for k, value in v.items()}
        v[source[2:]] = x
        into = core_currents(v, i_bl)
        into["en"] = -me_current(v["ge"], v["es"], v["vddea"])[1]
        Path(folder, f"core_{name}.dat").write_text(table(
            ["v-sweep", *["v_en" if r == "en" else f"i(v_{r})"
                          for r in reads]], x,
            *[-into[r] for r in reads]))


# ---------------------------------------------------------------------------
# The output shunts, from the equations of model/pr_ldo.va
# ---------------------------------------------------------------------------
# pr_core's ports as the shunts' runs hold them, near the regulator's at
# tt; the devices near the fit's values at tt, chosen unequal wherever two
# could be read for each other: M8 (is, vt, n, lam) as CORE's, the
# replicas at K_R of it; MDT (is, V_CE, n); NSH's fixed sink and droop
# diode; the ceiling's MSH (is, vt, n, lam, sig, th); the release's MNA
# (is, vt, n) and MNS at K_NS of it; the diodes MKD, MPD (is, vt, n, lam)
# and MK (is, vt, n, lam, th) with their mirrors at K_NG, K_PM and K_SR;
# MKB; MPZ; MLH; NSH's capacitance (fixed, channel, onset) and the inner
# nodes'; the amplifier's bleeds as CORE's, VC at CORE's, so that the
# bleeds read here fit the core's sweeps point for point
SHUNT_VOLTS = {"vin": 1.8, "vsns": 1.5, "vb": 1.1, "vset": 0.929,
               "vddea": 1.45, "nsh": 0.012, "vsh": 1.5, "rla": 0.703,
               "rlf": 0.716, "rlg": 0.929, "rlz": 1.8, "voc": 1.5,
               "vc": CORE_VOLTS["vc"]}
SHUNT = {"i_r": 0.52e-6, "dt": (8.1e-7, 0.213, 1.63),
         "i_cs": 2.34e-8, "vk_cs": 0.073, "f": (1.06e-8, 0.553, 1.37),
         "sc": (2.3e-4, 0.634, 1.47, 0.03, 0.006, 1.8),
         "k_r": 0.503, "na": (5.5e-7, 0.557, 1.30), "k_ns": 1.45,
         "kd": (1.8e-7, 0.572, 1.21, 0.1), "k_ng": 4.01,
         "pd": (7.4e-7, 0.372, 1.91, 0.3), "k_pm": 4.06,
         "i_kb": 1.09e-6, "vk_kb": 0.085,
         "k": (3.5e-6, 0.624, 1.39, 0.05, 0.84), "k_sr": 31.5,
         "pz": (1.35e-6, 0.351, 1.66), "lh": (3.7e-8, 0.428, 1.63),
         "nsh_c": (0.9e-12, 0.72e-12, 0.57),
         "inner": {"rlk": 22e-15, "rlp": 26e-15, "rlm": 380e-15}}


def bisect(falling, low, high, count=80):
    """The root of falling(x), which falls through zero between low and
    high."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    for _ in range(count):
        middle = 0.5 * (low + high)
        above = falling(middle) > 0
        low, high = np.where(above, middle, low), np.where(above, high,
                                                           middle)
    return 0.5 * (low + high)


def nsh_sinks(nsh):
    c = SHUNT
    return c["i_cs"] * np.tanh(nsh / c["vk_cs"]) + ekv(nsh, nsh, *c["f"])


def detector(vb, vsns, nsh):
    i_s, v_ce, n = SHUNT["dt"]
    return ekv(vb - vsns + v_ce, vb - nsh, i_s, 0.0, n)


def release(v):
    """The release's nodes and devices' currents, ports at v (V, by port;
    numbers or arrays of one length): KCL at RLK, RLP and RLM by
    bisection; MLH, on RLP by its gate, takes nothing from it."""
    c = SHUNT
    k = c["k"]
    size = max(np.size(x) for x in v.values())
    zero, top = np.zeros(size), np.full(size, 1.8)

    def r2(rlk):
        return c["k_r"] * ekv(v["vsns"] - v["vset"], v["vsns"] - rlk,
                              *CORE["m8"])

    def ns(rlk):
        return c["k_ns"] * ekv(v["rlf"], rlk, *c["na"])

    def kd(rlk):
        return ekv(rlk, rlk, *c["kd"])

    rlk = bisect(lambda x: r2(x) - ns(x) - kd(x), zero, top)

    def ng(rlp):
        return c["k_ng"] * ekv(rlk, rlp, *c["kd"])

    def pd(rlp):
        return ekv(v["vin"] - rlp, v["vin"] - rlp, *c["pd"])

    rlp = bisect(lambda x: pd(x) - ng(x), zero, top)

    def pm(rlm):
        return c["k_pm"] * ekv(v["vin"] - rlp, v["vin"] - rlm, *c["pd"])

    def kb(rlm):
        return c["i_kb"] * np.tanh(rlm / c["vk_kb"])

    def mk(rlm, vds):
        return ekv(rlm, vds, *k[:4], 0.0, k[4])

    rlm = bisect(lambda x: pm(x) - kb(x) - mk(x, x), zero, top)
    return {"v:rlk": rlk, "v:rlp": rlp, "v:rlm": rlm, "id:r2": r2(rlk),
            "id:ns": ns(rlk), "id:kd": kd(rlk), "id:ng": ng(rlp),
            "id:pd": pd(rlp), "id:pm": pm(rlm), "id:kb": kb(rlm),
            "id:k": mk(rlm, rlm), "id:sr": c["k_sr"] * mk(rlm, v["voc"]),
            "id:lh": ekv(v["vin"] - rlp, v["vin"] - v["rlf"], *c["lh"])}


def shunt_reads(v, i_bl=CORE["i_bl"]):
    """Every read of the shunts' runs (model/fit.py SHUNT_SWEEPS) with the
    core's ports at v: "i:" the current into the core, "id:" a device's,
    "v:" an inner node's voltage; i_bl is each bleed's current."""
    c = SHUNT
    m8 = CORE["m8"]
    dt = detector(v["vb"], v["vsns"], v["nsh"])
    found = release(v)
    found.update({
        "id:r1": c["k_r"] * ekv(v["vsns"] - v["rlg"], v["vsns"] - v["rla"],
                                *m8),
        "id:vr": c["i_r"] + 0.0 * v["vsns"], "id:dt": dt,
        "i:nsh": nsh_sinks(v["nsh"]) - dt,
        "id:sc": ekv(v["nsh"], v["vsh"], *c["sc"]),
        "id:na": ekv(v["rla"], v["rla"], *c["na"]),
        "id:pz": ekv(v["vin"] - v["rlz"], v["vin"] - v["rlf"], *c["pz"]),
        "id:k1": bleed(v["vset"], i_bl), "id:k3": bleed(v["vc"], i_bl)})
    return found


def shunt_sweeps(folder, sweeps, volts=None, i_bl=CORE["i_bl"]):
    """The shunts' DC sweeps as model/fit.py's deck writes them, one file
    a sweep: sweeps holds (name, hold, sweep, reads) as fit.SHUNT_SWEEPS.
    A port's current is the source's own, the negative of the core's;
    i_bl is each bleed's current."""
    volts = dict(SHUNT_VOLTS if volts is None else volts)
    for name, hold, sweep, reads in sweeps:
        v = dict(volts)
        if hold:
            source, level = hold(volts)
            v[source[2:]] = six(level)
        source, low, high, step = sweep(volts)
        low, high = six(low), six(high)
        x = low + step * np.arange(int(round((high - low) / step)) + 1)
        v = {k: np.full_like(x, value) for k, value in v.items()}
        v[source[2:]] = x
        found = shunt_reads(v, i_bl)
        columns = [("i(v_" + r[2:] + ")", -found[r]) if r.startswith("i:")
                   else (r.replace(":", "_"), found[r]) for r in reads]
        Path(folder, f"sh_{name}.dat").write_text(table(
            ["v-sweep", *[n for n, _ in columns]], x,
            *[np.broadcast_to(c_, x.shape) for _, c_ in columns]))


def nsh_capacitance(points):
    c0, c1, vt = SHUNT["nsh_c"]
    return c0 + c1 * onset(points, vt, SHUNT["sc"][2])


def lag(frequency, gain, pole):
    """The transadmittance of one lag into VB, as the model's M7 mirror."""
    return gain / (1 + 1j * frequency / pole)


def into_vb_table(frequency, y):
    """What the core deck writes of an .ac into VB: the source's current,
    the negative of the core's."""
    return table(["frequency", "y_re", "y_im"], frequency, -y.real, -y.imag)


# pr_pass of the model's form: XMP (is, vt, n, lam, sig, th), XMS1 and
# XMS2 as shares of it, its gate to VIN and to VOUT (fixed and channel
# parts, F) and VOUT's own capacitance (F); ports at the regulator's
PASS = {"mp": (0.011, 0.88, 2.4, 3.4, 0.033, 2.4), "m_ms1": 4.4e-3,
        "m_ms2": 6.2e-3, "cgs": 2.3e-12, "cgsi": 0.6e-12, "cgd": 0.52e-12,
        "cgdi": 1.1e-12, "c_vout": 0.86e-12}
PASS_VOLTS = {"vin": 1.8, "vg": 1.36, "vout": 1.5, "slice": 0.571,
              "pull": 1.36}


def pass_block(points=7):
    """pr_pass as model/fit.py's pass_block returns it: the DC grid of VG
    (inner) and VOUT, the slices' currents at their held drains, and the
    gate's capacitances at points along VG."""
    p, v = PASS, PASS_VOLTS
    vin = v["vin"]
    gate = vin - np.arange(130, 19, -1) * 0.01
    out = np.linspace(vin - 0.8, vin - 0.8 + 0.07 * 11, 12)
    vg, vout = (a.ravel() for a in np.meshgrid(gate, out))
    gates = np.linspace(v["vg"], v["vg"] - 0.6, points)
    vt, n = p["mp"][1], p["mp"][2]
    x0 = onset(vin - v["vg"], vt, n)
    return {"volts": dict(v), "vin": vin, "vg": vg, "vout": vout,
            "i_out": ekv(vin - vg, vin - vout, *p["mp"]),
            "i_slice": p["m_ms1"] * ekv(vin - vg, vin - v["slice"],
                                        *p["mp"]),
            "i_pull": p["m_ms2"] * ekv(vin - vg, vin - v["pull"], *p["mp"]),
            "gates": gates,
            "c_gs": p["cgs"] + p["cgsi"] * onset(vin - gates, vt, n),
            "c_gd": p["cgd"] + p["cgdi"] * onset(vin - gates, vt, n),
            "c_out": p["c_vout"] + p["cgd"] + p["cgdi"] * x0}


# Gates along VSET and VC: the loads' (VSET, VC to VDDEA) and M8's (VSET to
# VSNS), fixed and channel parts (F) and the channel's onset (V); the
# slope factors are CORE's.  Each coupling is read unequally from its two
# sides (half of SKEW more one way, less the other), as a transcapacitance
# would be, so that only their mean gives it.
GATES = {"c_ea": 95e-15, "c_eai": 110e-15, "vt_eai": 0.6225,
         "c_m8": 26e-15, "c_m8i": 36e-15, "vt_m8i": 0.635}
SKEW = 8e-15


def gate_sweeps(spans, volts=None):
    """block["gates"] of model/fit.py: for each swept port, its voltages and
    the matrices along them, {(into, driven): F}; spans holds each port's
    driven ports and (low, high) as fit.GATE_SWEEPS, here as numbers."""
    v = dict(CORE_VOLTS if volts is None else volts)
    g = GATES
    n_ld, n_m8 = CORE["load"][2], CORE["m8"][2]
    found = {}
    for port, (driven, (low, high)) in spans.items():
        voltages = np.linspace(low, high, 12)
        matrices = []
        for x in voltages:
            at = dict(v, **{port: x})
            mutual = {
                frozenset(("vset", "vddea")):
                    g["c_ea"] + g["c_eai"] * onset(at["vddea"] - at["vset"],
                                                   g["vt_eai"], n_ld),
                frozenset(("vc", "vddea")):
                    g["c_ea"] + g["c_eai"] * onset(at["vddea"] - at["vc"],
                                                   g["vt_eai"], n_ld),
                frozenset(("vset", "vsns")):
                    g["c_m8"] + g["c_m8i"] * onset(at["vsns"] - at["vset"],
                                                   g["vt_m8i"], n_m8)}
            c = {}
            for a in driven:
                for b in driven:
                    if a == b:
                        c[a, b] = 300e-15
                        continue
                    m = mutual.get(frozenset((a, b)), 5e-15)
                    side = 0.5 if driven.index(a) < driven.index(b) else -0.5
                    c[a, b] = -(m + side * SKEW)
            matrices.append(c)
        found[port] = (voltages, matrices)
    return found


# Filter pr_filt: RF's value comes from its .op; CF sets its one pole
CF = 101e-12


def filter_table(rf=RF, cf=CF, gain=1.0):
    """VDDEA over VSNS of pr_filt, .ac from 100 Hz to 1 GHz, 20 a decade."""
    frequency = decades(1e2, 1e9, 20)
    return ac_table(frequency, gain / (1 + 2j * np.pi * frequency * rf * cf))


def one_pole(frequency, gain):
    return gain / (1 + 1j * frequency / POLE)


def ac_table(frequency, response):
    return table(["frequency", "h_re", "h_im"], frequency, response.real,
                 response.imag)


def device_grid():
    """Gate sweeps at three drain voltages, saturation and triode."""
    vgs = np.linspace(0.2, 1.2, 51)
    rows = [(g, d) for d in (0.05, 0.3, 1.0) for g in vgs]
    vgs, vds = (np.array(c) for c in zip(*rows))
    return table(["vgs", "vds", "id"], vgs, vds, device_current(vgs, vds))


def pair():
    vfb = np.linspace(VREF - 0.15, VREF + 0.15, 151)
    difference = TAIL * np.tanh((vfb - VREF - VOS) / (2 * N_IN * UT))
    return table(["v-sweep", "d"], vfb, difference)


STEP_DECK = """putty-rail test step deck
.include $ROOT/ip/pr_ldo.sp
vsup  sup   0     {vdd}
xldo  sup vout vout 0 ref ibias pr_ldo
iload vout 0 pwl(0 10u 10u 10u 10.1u 3m 30u 3m 30.1u 10u)
.control
tran 2n 50u 0 2n
let v_out = v(vout)
wrdata step.dat v_out
.endc
.end
"""

# The same deck reading the regulator's inner nodes and devices, as the
# project's bench does for its record: none of it may reach the model's
# deck, and what uses it goes with it
STEP_DECK_INNER = STEP_DECK.replace("""tran 2n 50u 0 2n
let v_out = v(vout)
wrdata step.dat v_out
""", """save v(vout) v(xldo.xreg.vddea) i(vsup)
tran 2n 50u 0 2n
let v_out = v(vout)
wrdata step.dat v_out
let vddea = v(xldo.xreg.vddea)
meas tran vddea_rest find vddea at=9.99u
let rs = @r.xldo.xreg.xrs.rhead[resistance]
let sag = 1000*(vddea_rest - vddea)
let vddea_rs = vddea/rs
let vddea2 = v(vout)
print sag vddea_rs
print vddea2
""")


def gate_capacitance(vgs):
    g = GATE
    return g["c0"] + g["c1"] / (1 + np.exp(-(vgs - g["vt"])
                                         / (2 * g["n"] * UT)))


def gate_table():
    vgs = np.linspace(*GATE_VGS)
    return table(["vgs", "c"], vgs, gate_capacitance(vgs))


def passives_printed():
    """What model/fit.py's passive deck prints: the .op currents into the
    sources (the negative of the blocks' own) and VFB, then the .ac
    current of the source that drives VFB."""
    current = VSNS / (R_RU + R_RL)
    admittance = 1 / R_RU + 1 / R_RL + 2j * np.pi * AC_FREQUENCY * C_FB
    return (f"i(vf_vsns) = {-(VSNS - VDDEA) / RF:.10e}\n"
            f"i(vb_vsns) = {-current:.10e}\n"
            f"v(b_vfb) = {current * R_RL:.10e}\n"
            f"i(vc_vfb) = {-admittance.real:.10e},{-admittance.imag:.10e}\n")


def gate_entry(k, q, d):
    """C[q, d] (F) at point k: into port q, port d driven."""
    order = ("vset", "vc", "vsns", "vddea")
    if q == d:
        return 200e-15 + 10e-15 * k
    return -(20e-15 + 1e-15 * k + 0.1e-15 * (4 * order.index(q)
                                              + order.index(d)))


def gates_printed():
    """The gate sweeps' prints: at each point, each port driven in turn,
    the current into each source (the core's own, negated) at 1 MHz."""
    omega = 2 * np.pi * 1e6
    lines = []
    for port, driven in GATE_PORTS.items():
        for k in range(GATE_COUNT):
            for d in driven:
                for q in driven:
                    lines.append(f"g{port}_{q} = {1e-9 * (k + 1):.6e},"
                                 f"{-omega * gate_entry(k, q, d):.10e}")
    return "\n".join(lines) + "\n"


def cases():
    frequency = decades(1e3, 1e8, 10)
    two = one_pole(frequency, GAIN) / (1 + 1j * frequency / SECOND_POLE)
    return {
        "fit_one_pole.txt": ac_table(frequency, one_pole(frequency, GAIN)),
        "fit_one_pole_inverting.txt": ac_table(frequency,
                                               one_pole(frequency, -GAIN)),
        "fit_two_pole.txt": ac_table(frequency, two),
        "fit_device.txt": device_grid(),
        "fit_pair.txt": pair(),
        "fit_step_deck.sp": STEP_DECK,
        "fit_gate.txt": gate_table(),
        "fit_passives.txt": passives_printed(),
        "fit_passives_no_ac.txt": passives_printed().rsplit("i(vc_vfb)",
                                                           1)[0],
        "fit_passives_op_only.txt": re.sub(r"(i\(vc_vfb\) = \S+?),\S+",
                                           r"\1", passives_printed()),
        "fit_gates.txt": gates_printed(),
        "fit_gates_short.txt": "\n".join(
            gates_printed().splitlines()[:-1]) + "\n",
        "fit_step_inner.sp": STEP_DECK_INNER,
        "fit_step_wrdata_inner.sp": STEP_DECK.replace(
            "wrdata step.dat v_out", "wrdata step.dat v_out v(xldo.vg)"),
        "fit_step_no_pwl.sp": STEP_DECK.replace(
            "pwl(0 10u 10u 10u 10.1u 3m 30u 3m 30.1u 10u)", "dc 3m"),
        "fit_step_two_rises.sp": STEP_DECK.replace(
            "30u 3m 30.1u 10u)", "30u 3m 30.1u 10u 40u 10u 40.1u 3m)"),
    }


# Broken inputs, written out by hand
LITERAL = {
    "fit_garbled.txt": """\
 frequency      h_re           h_im
 1.0000000e+03  4.0000000e+01 -1.6000000e-01
 1.2589254e+03  3.9999492e+01 -2.0142O00e-01
""",
    "fit_printed_garbled.txt": """\
v(xldo.xreg.vb) = 1.0954695006e+00
v(xldo.vg) = 1.36572762.12e+00
""",
    "fit_passives_garbled.txt": """\
i(vf_vsns) = -2.7272727273e-06
i(vb_vsns) = -1.5000000000e-06
v(b_vfb) = 6.0000000000e-01
i(vc_vfb) = -4.1666666667e-06,-1.88.4955592e-07
""",
}


def main(folder):
    folder = Path(folder)
    for name, text in {**cases(), **LITERAL}.items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
