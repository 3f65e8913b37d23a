# ---------------------------------------------------------------------------
# plot_loop.py  Model against transistor loop gain, plotted
# ---------------------------------------------------------------------------
"""Loop gain at the pass-gate break: model/loop.py against the loop bench.

usage: python3 model/plot_loop.py [--corner tt] OUT.png

Runs benches/loop.sp in ngspice at each load, the model at the same
operating point, prints both margins and writes the Bode plot.  This
generator makes doc/model_loop.png.
"""

import argparse
import os
import re
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extract  # noqa: E402
import loop  # noqa: E402

LOADS = (1e-5, 3e-4, 3e-3)


def bench_loop(corner, iload):
    """Frequency and complex T from the loop bench, gate break."""
    with open(os.path.join(extract.ROOT, "benches", "loop.sp"),
              encoding="utf-8") as handle:
        body = handle.read().split("\n", 1)[1]
    body = body.replace("$ROOT", extract.ROOT)
    body = re.sub(r"^\.param iload=.*$", f".param iload={iload}", body,
                  flags=re.M)
    body = re.sub(r"^\.include .*$", "", body, flags=re.M)
    deck = f"* loop bench for the model plot\n{extract.header(corner)}\n" \
           f"{extract.ip_includes()}\n{body}"
    with tempfile.TemporaryDirectory(prefix="loopplot") as folder:
        run = extract.ngspice(deck, folder)
        table = os.path.join(folder, "loop.dat")
        if run.returncode != 0 or not os.path.exists(table):
            raise extract.ExtractError(f"loop bench at {corner}, {iload} A "
                                       f"failed:\n{run.stdout[-800:]}")
        data = np.loadtxt(table, skiprows=1)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt",
                        choices=sorted(extract.CORNERS))
    parser.add_argument("out")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (gain_axis, phase_axis) = plt.subplots(
        2, 1, sharex=True, figsize=(6.4, 5.2), dpi=100)
    colours = ("tab:blue", "tab:orange", "tab:green")
    for iload, colour in zip(LOADS, colours):
        frequency, transistor = bench_loop(arguments.corner, iload)
        dev = loop.Devices(extract.operating_point(arguments.corner, iload))
        model = loop.tian(loop.regulator(dev), frequency,
                          *loop.BREAKS["gate"])
        for curve, style, source in ((transistor, "-", "transistors"),
                                     (model, "--", "model")):
            dc, pm, ugb = loop.margins(frequency, curve)
            print(f"{arguments.corner} {iload:g} A {source}: T0 {dc:.1f} dB, "
                  f"pm {pm:.1f} deg at {ugb or 0:.3g} Hz")
            label = f"{iload * 1e3:g} mA, {source}"
            gain_axis.semilogx(frequency, 20 * np.log10(np.abs(curve)),
                               style, color=colour, label=label)
            phase_axis.semilogx(frequency,
                                np.degrees(np.unwrap(np.angle(curve))),
                                style, color=colour)
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("|T| (dB)")
    gain_axis.set_ylim(-60, 80)
    gain_axis.legend(fontsize=7, ncol=2)
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(1, 1e10)
    gain_axis.set_title(f"Loop gain at the pass gate, {arguments.corner}: "
                        "model (dashed) against transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
