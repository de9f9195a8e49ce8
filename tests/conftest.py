import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture
def run_cli():
    """Run `python3 -m measure.<module>` from the project root with a clean signoff environment."""

    def run(module, *arguments, **environment):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        env.update(environment)
        return subprocess.run([sys.executable, "-m", f"measure.{module}", *arguments],
                              cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)

    return run


@pytest.fixture
def ngspice_case(tmp_path):
    """Run one deck from tests/cases in a scratch folder and return that folder.

    A missing ngspice fails the test, since the real writer's format is what it checks.
    """

    def run(deck):
        executable = shutil.which("ngspice")
        assert executable, "ngspice is not on PATH"
        shutil.copy(os.path.join(CASES, deck), tmp_path)
        result = subprocess.run([executable, "-b", deck], cwd=tmp_path, capture_output=True,
                                text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path

    return run


def figures(stdout):
    """Parse `name = value` lines."""
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values
