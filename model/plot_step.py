# ---------------------------------------------------------------------------
# plot_step.py  Model against transistor load step, plotted
# ---------------------------------------------------------------------------
"""Load step of the fitted model over the transistors', from one model run.

usage: python3 model/plot_step.py RUN OUT.png [--name TEXT]

RUN is the folder of one run of the sign-off's model bench (model/fit.py),
which holds model_step/ and circuit_step/, each with the step bench's
record.  Prints both sets of figures as fit.py makes them and writes the
plot: the output around the rise and around the release, model dashed
over transistors.  The title names the run (--name, or RUN).  This
generator makes doc/model_step.png.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402

# each panel's span around its edge, s
BEFORE, AFTER = 0.5e-6, 4.5e-6


def records(run, bench):
    """(time, v_out, figures, notes) of the model's and the circuit's step."""
    found = {}
    for side in ("model", "circuit"):
        path = os.path.join(run, f"{side}_step", bench.output)
        time, v_out = fit.table(path, ["time", "v_out"])
        figures, notes = fit.response_figures(time, v_out, bench.rise,
                                              bench.fall, path)
        found[side] = (time, v_out, figures, notes)
    return found


def label(side, figures):
    settle = figures["settle_us"]
    settle = "never settles" if settle is None else f"{settle:.2f} us"
    return (f"{side}: {figures['undershoot_mv']:.0f} mV under, {settle}, "
            f"peak {figures['step_peak_v']:.3f} V")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="folder of one model bench run")
    parser.add_argument("out")
    parser.add_argument("--name", help="the run, for the title")
    arguments = parser.parse_args(argv)
    try:
        bench = fit.Bench()
        found = records(arguments.run, bench)
    except (fit.FitError, fit.MeasureError) as error:
        print(f"plot_step.py: error: {' '.join(str(error).split())}",
              file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(7.2, 3.4),
                                dpi=90)
    edges = (("load 10 uA to 3 mA", bench.rise[0]),
             ("3 mA back to 10 uA", bench.fall[0]))
    for side, style, colour in (("circuit", "-", "tab:blue"),
                                ("model", "--", "tab:orange")):
        time, v_out, figures, notes = found[side]
        print(f"{side}: " + ", ".join(
            f"{k}={v:.4g}" for k, v in figures.items() if v is not None))
        for note in notes:
            print(f"note: {note}")
        for axis, (_, edge) in zip(axes, edges):
            keep = (time >= edge - BEFORE) & (time <= edge + AFTER)
            axis.plot(1e6 * (time[keep] - edge), v_out[keep], style,
                      color=colour, linewidth=1.2,
                      label=label("transistors" if side == "circuit"
                                  else side, figures))
    for axis, (title, _) in zip(axes, edges):
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("time from the edge (us)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("output (V)", fontsize=8)
    axes[1].legend(fontsize=6, loc="lower left")
    name = arguments.name or arguments.run
    figure.suptitle(f"Load step, model (dashed) over transistors: {name}",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
