# ---------------------------------------------------------------------------
# model_goal.py  The model's undershoot at tt against the project's goal
# ---------------------------------------------------------------------------
"""Runs the model bench at tt and holds the fitted model's undershoot to the
bound of the [[goal]] on spec.model_undershoot in signoff/ldo.toml.

usage: python3 tests/model_goal.py [--config signoff/ldo.toml] [--schematic]

The sign-off judges that goal itself on every corner.  This command is the
check of the planted fault that moves the model's figure: a fault can be
caught by a row or by a command, not by a goal, and the row that holds the
model to the specification's 250 mV is itself unmet (signoff/pending).
It exits 0 when the figure is within the bound, 1 when it is above it, and
2 when the bench fails, its figure is missing or garbled, or the bound
cannot be read.  --schematic runs the bench on pr_core's schematic, as
while its layout is being redrawn.
"""

import argparse
import re
import subprocess
import sys
import tomllib

GOAL_FIGURE = "spec.model_undershoot"
FIGURE = re.compile(r"\bmodel_undershoot_mv=([^,\s]+)")


class GoalError(Exception):
    pass


def bound(config):
    """The goal's max on spec.model_undershoot, in mV."""
    try:
        with open(config, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GoalError(f"{config}: {error}") from None
    goals = [g for g in table.get("goal", []) if g.get("figure") == GOAL_FIGURE]
    if len(goals) != 1 or not isinstance(goals[0].get("max"), (int, float)):
        raise GoalError(f"{config}: no single [[goal]] with a max on {GOAL_FIGURE}")
    return float(goals[0]["max"])


def figure(output):
    """model_undershoot_mv from the bench's printed line at tt."""
    lines = [line for line in output.splitlines() if line.startswith("model tt")]
    if len(lines) != 1:
        raise GoalError(f"expected one 'model tt' line, found {len(lines)}")
    match = FIGURE.search(lines[0])
    if not match:
        raise GoalError(f"no model_undershoot_mv in: {lines[0]}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise GoalError(f"garbled model_undershoot_mv in: {lines[0]}") from None
    if not value > 0:
        raise GoalError(f"model_undershoot_mv is not positive: {value}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/ldo.toml")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--schematic", action="store_true",
                        help="pr_core's schematic in place of its layout")
    arguments = parser.parse_args(argv)
    try:
        limit = bound(arguments.config)
        run = subprocess.run([arguments.signoff, "sim", arguments.config, "model",
                              "--corner", "tt"]
                             + (["--schematic"] if arguments.schematic else []),
                             capture_output=True, text=True, check=False)
        # exit 1 is a missed row, which the model's 250 mV row is today
        if run.returncode not in (0, 1):
            raise GoalError(f"signoff sim exited {run.returncode}: "
                            + " ".join(run.stderr.splitlines()[-3:]))
        value = figure(run.stdout)
    except GoalError as error:
        print(f"model_goal: error: {error}", file=sys.stderr)
        return 2
    if value > limit:
        print(f"model_goal: model undershoot above its goal: {value:g} mV "
              f"at tt (at most {limit:g})")
        return 1
    print(f"model_goal: model undershoot {value:g} mV at tt (at most {limit:g})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
