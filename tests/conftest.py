# ---------------------------------------------------------------------------
# conftest.py  Shared paths and command-line runner for bench tests
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

FIGURE = re.compile(r"^([a-z0-9_]+) = (-?\d+(?:\.\d+)?)$")


def run_script(script, *arguments, cwd=ROOT, signoff_dir=None):
    """Run a bench script; on success, parse and check every stdout line."""
    environment = {key: value for key, value in os.environ.items()
                   if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    result = subprocess.run(
        [sys.executable, str(BENCHES / script), *map(str, arguments)],
        cwd=cwd, env=environment, capture_output=True, text=True, timeout=60)
    result.figures = {}
    if result.returncode == 0:
        for line in result.stdout.splitlines():
            if line.startswith("note: "):
                continue
            match = FIGURE.match(line)
            assert match, f"not a figure line: {line!r}"
            result.figures[match[1]] = float(match[2])
    return result


def check_failure(result):
    """Non-zero exit, no figures, one error line on stderr."""
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and "error:" in lines[0], result.stderr


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def cli():
    return run_script


@pytest.fixture
def fails():
    return check_failure
