# ------------------------------------------------------------------------------
# conftest.py  shared helpers of the pytest suite
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def figures(text):
    """The 'name = number' lines of a script's output."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.fixture
def run_script():
    def run(script, *arguments, cwd=None, folder=None):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        return subprocess.run([sys.executable, str(ROOT / "scripts" / script), *map(str, arguments)],
                              capture_output=True, text=True, cwd=cwd or ROOT, env=environment)
    return run
