# ---------------------------------------------------------------------------
# generate.py  Writes the synthetic wrdata tables the tests read
# ---------------------------------------------------------------------------
"""Every *.txt file beside this one is written here; run it to renew them.

usage: python3 tests/cases/generate.py [FOLDER]

Tables copy the ngspice wrdata layout (wr_singlescale, wr_vecnames).
The tests derive their expected figures from the formulas below, not
from these files.
"""

import sys
from pathlib import Path

import numpy as np


def table(names, *columns):
    header = " " + " ".join(name.ljust(14) for name in names)
    lines = [header.rstrip()]
    for row in zip(*columns):
        lines.append(" ".join(f"{value: .7e}" for value in row))
    return "\n".join(lines) + "\n"


def decades(first, last, per_decade):
    count = round((np.log10(last) - np.log10(first)) * per_decade) + 1
    return np.logspace(np.log10(first), np.log10(last), count)


def ac(frequency, name, response, extra=None):
    columns = [frequency, response.real, response.imag]
    names = ["frequency", f"{name}_re", f"{name}_im"]
    if extra is not None:
        columns += [extra.real, extra.imag]
        names += ["ag_re", "ag_im"]
    return table(names, *columns)


def poles(frequency, gain, *corners):
    response = gain * np.ones_like(frequency, dtype=complex)
    for corner in corners:
        response /= 1 + 1j * frequency / corner
    return response


# Loop gain
def two_pole(frequency):
    return poles(frequency, 1000.0, 100.0, 2e5)


def three_pole(frequency):
    return poles(frequency, 1000.0, 1e3, 1e4, 1e5)


def two_pole_40db(frequency):
    return poles(frequency, 100.0, 100.0, 2e5)


def inner_loop(frequency):
    """A break that a second loop does not cross: a main loop of 1000 with
    poles at 1 kHz and 1 MHz, seen through a loop of 2000 with its pole at
    10 Hz, T = Tm/(1 + Ts).  |T| is 1000/2001 at DC and rises through 1
    near 17 Hz with the phase leading by about 59 deg."""
    main = poles(frequency, 1000.0, 1e3, 1e6)
    return main / (1 + poles(frequency, 2000.0, 10.0))


def inner_negative(frequency):
    """A break whose T is -0.5 at DC: the other loop outweighs this one."""
    return poles(frequency, -0.5, 1e4)


def right_half_plane(frequency):
    """Two open-loop poles in the right half plane: phase climbs to +180."""
    return 1000.0 / (1 - 1j * frequency / 1e3) ** 2


def control(frequency):
    return poles(frequency, 50.0, 1e4)


def piecewise(worst_first):
    """Gain and phase piecewise linear in log f: up through 0 dB at
    10^(8/3) Hz, down at 10^(17/3) Hz, flat phase around each crossing."""
    frequency = decades(1.0, 1e8, 10)
    log_f = np.log10(frequency)
    knots = [0, 2, 4, 5, 7, 8]
    gain_db = np.interp(log_f, knots, [-10, -10, 20, 20, -40, -40])
    first, last = (150, 100) if worst_first else (100, 150)
    phase = np.interp(log_f, knots, [0, -first, -first, -last, -last, -200])
    return frequency, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


# Supply transfer
def supply(frequency):
    return 0.005 * (1 + 1j * frequency / 3e3) / (1 + 1j * frequency / 1e6)


# Load step: 1.5 V at 10 uA, 2 mV lower at 3 mA; after each edge
# V = base + a exp(-x/tau1) + b exp(-x/tau2), with a + b matching the
# level before the edge
V_LIGHT, V_HEAVY = 1.5, 1.498
TAU1, TAU2 = 300e-9, 30e-9
RISE, FALL = 1e-6, 5e-6
A_RISE, A_FALL = -0.150, 0.080


def two_exponentials(x, base, slow, start):
    fast = start - base - slow
    return base + slow * np.exp(-x / TAU1) + fast * np.exp(-x / TAU2)


def step_wave(time):
    rise = two_exponentials(time - RISE, V_HEAVY, A_RISE, V_LIGHT)
    before_fall = two_exponentials(FALL - RISE, V_HEAVY, A_RISE, V_LIGHT)
    fall = two_exponentials(time - FALL, V_LIGHT, A_FALL, before_fall)
    return np.where(time < RISE, V_LIGHT, np.where(time < FALL, rise, fall))


def spaced(start, step, count):
    return start + step * np.arange(count)


def step_time():
    after_rise = np.concatenate((spaced(0, 10e-9, 20),
                                 spaced(200e-9, 25e-9, 48),
                                 spaced(1400e-9, 200e-9, 13)))
    after_fall = np.concatenate((spaced(0, 10e-9, 20),
                                 spaced(200e-9, 50e-9, 12),
                                 spaced(800e-9, 200e-9, 12)))
    return np.concatenate(([0.0, 0.5e-6], RISE + after_rise,
                           FALL + after_fall))


# Load step drawn as straight lines between knots (s, V or A), sampled every
# 10 ns from 0 to 8 us so that every knot is a sample; rise 1 to 1.1 us,
# fall 5 to 5.1 us, 1.5 V at light load
def knots(time, points):
    instants, values = zip(*points)
    return np.interp(time, instants, values)


def line_time():
    return spaced(0, 10e-9, 801)


def peak_wave(time, ring, release):
    """A 70 mV kick at 1.05 us, before the 100 mV minimum at 1.2 us, that
    stands above both later peaks: ring at 1.6 us, release at 5.3 us."""
    return knots(time, [(0, 1.5), (1.0e-6, 1.5), (1.05e-6, 1.57),
                        (1.2e-6, 1.40), (1.5e-6, 1.49), (1.6e-6, ring),
                        (2.0e-6, 1.498), (5.0e-6, 1.498), (5.3e-6, release),
                        (6.0e-6, 1.5), (8e-6, 1.5)])


def input_wave(time, edge, later):
    """40 uA at light load, 3.04 mA at heavy; a spike at 1.15 us, before the
    output's minimum, and a bump at 1.8 us."""
    return knots(time, [(0, 40e-6), (1.0e-6, 40e-6), (1.15e-6, edge),
                        (1.4e-6, 3.04e-3), (1.7e-6, 3.04e-3), (1.8e-6, later),
                        (1.9e-6, 3.04e-3), (5.0e-6, 3.04e-3), (5.1e-6, 40e-6),
                        (8e-6, 40e-6)])


def dip_wave(time, first, second):
    """120 mV minimum at 1.2 us; a wiggle from 1.42 V down to 1.41 V before
    the output is back above 1.44 V; back to 1.497 V at 1.6 us, then dips
    to 1.5 V less first at 2.0 us and less second at 2.8 us."""
    return knots(time, [(0, 1.5), (1.0e-6, 1.5), (1.2e-6, 1.38),
                        (1.3e-6, 1.42), (1.35e-6, 1.41), (1.6e-6, 1.497),
                        (2.0e-6, 1.5 - first), (2.4e-6, 1.497),
                        (2.8e-6, 1.5 - second), (3.2e-6, 1.498),
                        (5.0e-6, 1.498), (5.3e-6, 1.51), (6.0e-6, 1.5),
                        (8e-6, 1.5)])


# Start-up: 0 until 2 us, straight to 1.55 V at 8 us, then
# 1.5 + 0.05 exp(-(t - 8 us)/2 us)
def startup_time():
    return np.concatenate((spaced(0, 0.5e-6, 4), spaced(2e-6, 0.2e-6, 60),
                           spaced(14e-6, 1e-6, 27)))


def startup_wave(time):
    rising = 1.55 * (time - 2e-6) / 6e-6
    decay = 1.5 + 0.05 * np.exp(-(time - 8e-6) / 2e-6)
    return np.where(time < 2e-6, 0.0, np.where(time < 8e-6, rising, decay))


# The same start-up with a 5 mV, 1 MHz cycle from 20 us on, inside the
# 1 % band, sampled every 10 ns to 30 us
def cycle_time():
    return spaced(0, 10e-9, 3001)


def cycle_wave(time):
    cycle = np.where(time > 20e-6,
                     0.005 * np.sin(2 * np.pi * 1e6 * (time - 20e-6)), 0.0)
    return startup_wave(time) + cycle


def hang_wave(time):
    return np.clip(0.9 * (time - 2e-6) / 3e-6, 0.0, 0.9)


# DC sweeps: vd from -10 mV to 10 mV in 0.25 mV steps
def sweep():
    return np.linspace(-10e-3, 10e-3, 81)


def comparator(vd, switch):
    return 0.05 + 0.9 * np.tanh((vd - switch) / 0.5e-3)


def amplifier(vd):
    return np.clip(500.0 * (vd - 0.4e-3), -0.6, 0.6)


# Operating point of headroom_deck.sp, as ngspice's show writes it with
# altshow set: (instance, kit device, model bin, vds, vdsat). vds is
# type (Vd - Vs) in the instance's own node order, so MB, drawn with drain
# and source swapped, reads negative
NFET, NFET_MODEL = "sky130_fd_pr__nfet_01v8", "nshort_model.28"
PFET, PFET_MODEL = "sky130_fd_pr__pfet_01v8", "pshort_model.8"
PLVT, PLVT_MODEL = "sky130_fd_pr__pfet_01v8_lvt", "plowvt_model.13"


def operating_point(mb, mc):
    return [
        ("xreg.xcore.xssf.xm10", PLVT, PLVT_MODEL, 0.591749, 0.0549363),
        ("xreg.xcore.xm8", PLVT, PLVT_MODEL, 0.739289, 0.109746),
        ("xreg.xcore.xma", NFET, NFET_MODEL, 0.75, 0.2),
        ("xreg.xcore.xmb", NFET, NFET_MODEL, *mb),
        ("xreg.xcore.xmc", NFET, NFET_MODEL, *mc),
        ("xreg.xcore.xmp", PFET, PFET_MODEL, 0.1, 0.05),
        ("xreg.xcore.xbias.xmd", NFET, NFET_MODEL, 0.05, 0.04),
        ("xreg.xcore.xbias.xmn", NFET, NFET_MODEL, 0.6, 0.1),
        ("xreg.xmw", NFET, NFET_MODEL, 0.2, 0.15),
    ]


def show(devices, skip=()):
    lines = []
    for instance, kit, model, vds, vdsat in devices:
        lines.append(f"m.{instance}.m{kit}:")
        lines.append(f"    model              = {instance}:{model}")
        for name, value in (("vds", vds), ("vdsat", vdsat)):
            if (instance, name) not in skip:
                lines.append(f"{name:>11} {value:>21.6g}")
    return "\n".join(lines) + "\n"


# The least VB sink at MB (swapped, 0.45 V) or at MC (0.37 V, with vdsat
# printed negative)
HEADROOM_SWAPPED_LEAST = operating_point((-0.75, 0.3), (0.75, -0.25))
HEADROOM_PLAIN_LEAST = operating_point((-0.75, 0.1), (0.62, -0.25))


def cases():
    bode = decades(1.0, 1e8, 10)
    coarse = decades(1.0, 1e8, 1)
    vd = sweep()
    time = step_time()
    start = startup_time()
    worst_first = piecewise(True)
    worst_last = piecewise(False)
    psr_sweep = decades(2.0, 2e8, 10)
    short = np.append(coarse[:5], 5e4)
    line = line_time()
    return {
        "margin_two_pole.txt": ac(bode, "t", two_pole(bode), control(bode)),
        "margin_three_pole.txt": ac(bode, "t", three_pole(bode)),
        "margin_right_half_plane.txt": ac(bode, "t", right_half_plane(bode)),
        "margin_worst_first.txt": ac(worst_first[0], "t", worst_first[1]),
        "margin_worst_last.txt": ac(worst_last[0], "t", worst_last[1]),
        "margin_no_crossing.txt": ac(coarse, "t", poles(coarse, 0.5, 1e3)),
        "margin_open_end.txt": ac(coarse[:5], "t",
                                  poles(coarse[:5], 1000.0, 100.0)),
        "margin_positive_feedback.txt": ac(coarse, "t", -two_pole(coarse)),
        "margin_two_pole_40db.txt": ac(bode, "t", two_pole_40db(bode)),
        "margin_inner_loop.txt": ac(bode, "t", inner_loop(bode)),
        "margin_inner_negative.txt": ac(bode, "t", inner_negative(bode)),
        "margin_inner_open_end.txt": ac(coarse[:5], "t",
                                        inner_loop(coarse[:5])),
        "psr_single_pole.txt": ac(psr_sweep, "h", supply(psr_sweep)),
        "psr_from_100hz.txt": ac(coarse[2:], "h", supply(coarse[2:])),
        "psr_to_50khz.txt": ac(short, "h", supply(short)),
        "step_two_exp.txt": table(["time", "v_out"], time, step_wave(time)),
        "step_peak_first.txt": table(
            ["time", "v_out", "i_in"], line, peak_wave(line, 1.555, 1.540),
            input_wave(line, 4.2e-3, 3.6e-3)),
        "step_peak_last.txt": table(
            ["time", "v_out", "i_in"], line, peak_wave(line, 1.520, 1.545),
            input_wave(line, 3.6e-3, 4.2e-3)),
        "step_dip_first.txt": table(["time", "v_out"], line,
                                    dip_wave(line, 0.040, 0.025)),
        "step_dip_last.txt": table(["time", "v_out"], line,
                                   dip_wave(line, 0.025, 0.040)),
        "headroom_show.txt": show(HEADROOM_SWAPPED_LEAST),
        "headroom_show_plain_least.txt": show(HEADROOM_PLAIN_LEAST),
        "headroom_show_no_vdsat.txt": show(HEADROOM_SWAPPED_LEAST,
                                           [("xreg.xcore.xmc", "vdsat")]),
        "headroom_show_no_m8.txt": show(HEADROOM_SWAPPED_LEAST[:1]
                                        + HEADROOM_SWAPPED_LEAST[2:]),
        "startup_ramp.txt": table(["time", "v_out"], start,
                                  startup_wave(start)),
        "startup_hang.txt": table(["time", "v_out"], start, hang_wave(start)),
        "startup_cycle.txt": table(["time", "v_out"], cycle_time(),
                                   cycle_wave(cycle_time())),
        "latch_comparator_up.txt": table(["vd", "vo"], vd,
                                         comparator(vd, 1.375e-3)),
        "latch_comparator_down.txt": table(["vd", "vo"], vd[::-1],
                                           comparator(vd[::-1], -0.625e-3)),
        "latch_amplifier_up.txt": table(["vd", "vo"], vd, amplifier(vd)),
        "latch_amplifier_down.txt": table(["vd", "vo"], vd[::-1],
                                          amplifier(vd[::-1])),
    }


# Broken and edge-case tables, written out by hand
LITERAL = {
    "ac_missing_im.txt": """\
 frequency      t_re           h_re
 1.0000000e+00  1.0000000e+03  5.0000000e-03
 1.0000000e+01  9.9503719e+02  5.0000000e-03
 1.0000000e+02  7.0710678e+02  5.0002000e-03
""",
    "ac_garbled.txt": """\
 frequency      t_re           t_im           h_re           h_im
 1.0000000e+00  1.0000000e+03 -1.0000000e+01  5.0000000e-03  1.6666667e-06
 1.0000000e+01  9.9009901e+02 -9.9009901e+01  5.0000000e-03  1.6666667e-05
 1.0000000e+02  5.0000000e+02 -5.000000Oe+02  5.0000000e-03  1.6666667e-04
 1.0000000e+03  9.9009901e+00 -9.9009901e+01  5.0000000e-03  1.6666667e-03
""",
    "ac_repeated_frequency.txt": """\
 frequency      t_re           t_im           h_re           h_im
 1.0000000e+00  1.0000000e+03 -1.0000000e+01  5.0000000e-03  1.6666667e-06
 1.0000000e+01  9.9009901e+02 -9.9009901e+01  5.0000000e-03  1.6666667e-05
 1.0000000e+01  9.9009901e+02 -9.9009901e+01  5.0000000e-03  1.6666667e-05
 1.0000000e+08  1.0000000e-03 -1.0000000e-01  2.5000000e-03  1.6666667e+00
""",
    "tran_missing.txt": """\
 time           v_in
 0.0000000e+00  0.0000000e+00
 1.0000000e-06  1.8000000e+00
 2.0000000e-06  1.8000000e+00
""",
    "tran_garbled.txt": """\
 time           v_out
 0.0000000e+00  1.5000000e+00
 1.0000000e-06  1.5000000e+00
 2.0000000e-06  1.4999999e-
 3.0000000e-06  1.5000000e+00
""",
    "step_input_garbled.txt": """\
 time           v_out          i_in
 0.0000000e+00  1.5000000e+00  4.0000000e-05
 1.0000000e-06  1.5000000e+00  4.0000000e-05
 2.0000000e-06  1.4000000e+00  4.2000000e-O3
 3.0000000e-06  1.4980000e+00  3.0400000e-03
 4.0000000e-06  1.5000000e+00  4.0000000e-05
""",
    "headroom_show_garbled.txt": """\
m.xreg.xcore.xm8.msky130_fd_pr__pfet_01v8_lvt:
    model              = xreg.xcore.xm8:plowvt_model.13
        vds              0.739289
      vdsat              0.1O9746
""",
    "headroom_show_error.txt": """\
m.xreg.xcore.xm8.msky130_fd_pr__pfet_01v8_lvt:
    model              = xreg.xcore.xm8:plowvt_model.13
        vds              0.739289
Error: no such parameter: vdsat
""",
    "dc_missing.txt": """\
 vd             vout
-1.0000000e-02 -6.0000000e-01
 0.0000000e+00  0.0000000e+00
 1.0000000e-02  6.0000000e-01
""",
    "dc_garbled.txt": """\
 vd             vo
-1.0000000e-02 -6.0000000e-01
 0.0000000e+00  --
 1.0000000e-02  6.0000000e-01
""",
    "wrdata_mixed_case.txt": """\
 Frequency      T_RE           t_im

 1.0000000e+00  2.0000000e+00 -3.0000000e+00
 1.0000000e+01  4.0000000e+00 -5.0000000e+00
""",
    "wrdata_nan.txt": """\
 time           v_out
 0.0000000e+00  1.5000000e+00
 1.0000000e-06  nan
 2.0000000e-06  1.5000000e+00
""",
    "wrdata_short_row.txt": """\
 time           v_out
 0.0000000e+00  1.5000000e+00
 1.0000000e-06
 2.0000000e-06  1.5000000e+00
""",
    "wrdata_header_only.txt": """\
 time           v_out
""",
    "wrdata_no_header.txt": """\
 0.0000000e+00  1.5000000e+00
 1.0000000e-06  1.5000000e+00
""",
    "wrdata_two_scales.txt": """\
 frequency      t_re           frequency      t_im
 1.0000000e+00  1.0000000e+03  1.0000000e+00 -1.0000000e+01
 1.0000000e+01  9.9009901e+02  1.0000000e+01 -9.9009901e+01
""",
}


def main(folder):
    folder = Path(folder)
    for name, text in {**cases(), **LITERAL}.items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
