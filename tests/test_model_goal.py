# ---------------------------------------------------------------------------
# test_model_goal.py  Tests of the model-goal check that catches the model fault
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_goal  # noqa: E402
from model_goal import GoalError  # noqa: E402

CONFIG = """[[goal]]
figure = "spec.model_undershoot"
max = 1200
"""
LINE = ("model tt: undershoot_err_pct=0.69, model_undershoot_mv=431.11, "
        "circuit_undershoot_mv=428.15")


def fake_signoff(tmp_path, printed, code=1):
    """A stand-in for signoff sim that prints one bench line and exits."""
    script = tmp_path / "fake_signoff"
    script.write_text("#!/bin/sh\n"
                      f"printf '%s\\n' '{printed}'\n"
                      f"exit {code}\n")
    script.chmod(0o755)
    return str(script)


def config(tmp_path, text=CONFIG):
    path = tmp_path / "ldo.toml"
    path.write_text(text)
    return str(path)


def test_bound_is_read_from_the_goal(tmp_path):
    assert model_goal.bound(config(tmp_path)) == 1200.0


@pytest.mark.parametrize("text", ["", "[[goal]]\nfigure = \"spec.other\"\nmax = 1\n",
                                  CONFIG + CONFIG, "[[goal]\nmax = 3\n"])
def test_missing_or_garbled_bound_fails(tmp_path, text):
    with pytest.raises(GoalError):
        model_goal.bound(config(tmp_path, text))


def test_model_figure_not_the_circuit_one():
    assert model_goal.figure(LINE) == 431.11
    swapped = ("model tt: circuit_undershoot_mv=428.15, "
               "model_undershoot_mv=431.11, undershoot_err_pct=0.69")
    assert model_goal.figure(swapped) == 431.11


@pytest.mark.parametrize("output", ["", "model tt: undershoot_err_pct=0.69",
                                    "model tt: model_undershoot_mv=4x1",
                                    "model tt: model_undershoot_mv=-431",
                                    LINE + "\n" + LINE])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(GoalError):
        model_goal.figure(output)


def test_within_and_above_the_bound(tmp_path, capsys):
    path = config(tmp_path)
    assert model_goal.main(["--config", path,
                            "--signoff", fake_signoff(tmp_path, LINE)]) == 0
    above = LINE.replace("431.11", "1692.9")
    assert model_goal.main(["--config", path,
                            "--signoff", fake_signoff(tmp_path, above)]) == 1
    assert "above its goal" in capsys.readouterr().out


def test_schematic_passed_to_the_bench(tmp_path):
    # the stand-in prints the line only when asked for the schematic
    script = tmp_path / "fake_signoff"
    script.write_text("#!/bin/sh\n"
                      "for word in \"$@\"; do\n"
                      "  [ \"$word\" = --schematic ] && "
                      f"printf '%s\\n' '{LINE}'\n"
                      "done\n"
                      "exit 1\n")
    script.chmod(0o755)
    path = config(tmp_path)
    assert model_goal.main(["--config", path, "--signoff", str(script),
                            "--schematic"]) == 0
    assert model_goal.main(["--config", path, "--signoff", str(script)]) == 2


def test_a_failed_bench_is_no_pass(tmp_path):
    path = config(tmp_path)
    assert model_goal.main(["--config", path,
                            "--signoff", fake_signoff(tmp_path, LINE, 2)]) == 2
    assert model_goal.main(["--config", path,
                            "--signoff", fake_signoff(tmp_path, "nothing")]) == 2
