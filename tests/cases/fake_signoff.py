# ---------------------------------------------------------------------------
# fake_signoff.py  Stands in for `signoff sim` in test_curves.py
# ---------------------------------------------------------------------------
"""Leaves the run folders that `signoff sim` leaves, with tables copied
from the cases beside this file, so that doc/curves.py runs without a
simulator.

usage: python3 tests/cases/fake_signoff.py sim CONFIG BENCH --corner C
           --at vdd=V [--at iload=A,B] -j N --out OUT

FAKE_SIGNOFF picks the outcome: met (exit 0, the default), missed (exit 1,
a missed row, tables written), error (exit 2, no runs), ngspice (exit 1,
a voided run), no_table (exit 1, no table), garbled (a garbled table).
FAKE_SIGNOFF_LOG, when set, names a file that gets each command line.
"""

import argparse
import os
import shutil
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
TABLES = {"load_step": ("step.dat", "step_two_exp.txt", "tran_garbled.txt"),
          "loop": ("loop.dat", "margin_two_pole.txt", "ac_garbled.txt"),
          "psr": ("psr.dat", "psr_single_pole.txt", "ac_missing_im.txt"),
          "startup": ("startup.dat", "startup_ramp.txt", "tran_garbled.txt")}
TEMPERATURE = {"tt": 27, "ss_cold": -20, "ff_hot": 85}
DECK = """\
vsup  sup   0     pwl(0 0 1u 0 11u {vdd})
iload vout 0 pwl(0 10u 10u 10u 10.1u 3m 30u 3m 30.1u 10u)
rload vout 0 {1.5/iload}
.param iload=1m ramp=10u
.control
.endc
"""


def main(argv):
    mode = os.environ.get("FAKE_SIGNOFF", "met")
    log = os.environ.get("FAKE_SIGNOFF_LOG")
    if log:
        with open(log, "a", encoding="utf-8") as handle:
            handle.write(" ".join(argv) + "\n")
    parser = argparse.ArgumentParser()
    parser.add_argument("command", choices=["sim"])
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--at", action="append", default=[])
    parser.add_argument("-j", type=int)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    if mode == "error":
        print(f"SIGNOFF ERROR: there is no bench {arguments.bench}")
        return 2

    at = dict(entry.split("=", 1) for entry in arguments.at)
    out = Path(arguments.out)
    shutil.rmtree(out, ignore_errors=True)
    table, good, garbled = TABLES[arguments.bench]
    corner = arguments.corner
    runs = []
    for load in at.get("iload", "").split(",") if "iload" in at else [None]:
        runs.append((load, None))
        # the sign-off also runs the rows that set a slower ramp at 10 uA
        if arguments.bench == "startup" and load == "1e-05":
            runs.append((load, "2.5e-05"))
    for load, ramp in runs:
        where = (corner + (f"_iload_{load}" if load else "")
                 + (f"_ramp_{ramp}" if ramp else "") + f"_vdd_{at['vdd']}")
        folder = out / "spec" / arguments.bench / where
        folder.mkdir(parents=True)
        params = f".param vdd={at['vdd']}\n"
        if load:
            params += f".param iload={load}\n"
        if ramp:
            params += f".param ramp={ramp}\n"
        (folder / "run.sp").write_text(
            f"* run at {corner.split('_')[0]}, {at['vdd']} V, "
            f"{TEMPERATURE[corner]} C\n{DECK}{params}.end\n", encoding="utf-8")
        (folder / "cells.spice").write_text(
            f"* The cells of bench {arguments.bench}\n"
            "* pr_core, extracted by Magic\n* pr_pass\n* pr_fb\n",
            encoding="utf-8")
        if mode != "no_table":
            source = garbled if mode == "garbled" else good
            shutil.copy(CASES / source, folder / table)
        figures = ("ngspice: Error: timestep too small" if mode == "ngspice"
                   else "figure=1")
        print(f"{arguments.bench} {where}: {figures}")
    print(f"Not a sign-off. Schematic of pr_pass, pr_fb; runs in {out}/spec")
    return 0 if mode == "met" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
