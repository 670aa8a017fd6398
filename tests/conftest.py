import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def simulate(tmp_path):
    """Run a deck from tests/cases with ngspice in a fresh folder and return that folder.

    changes replaces text in the copy, for a variant of a case.
    """

    def run(deck, changes=None):
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            pytest.fail("ngspice is not on PATH")
        text = (CASES / deck).read_text()
        for old, new in (changes or {}).items():
            assert old in text, f"{deck} holds no '{old}'"
            text = text.replace(old, new)
        (tmp_path / deck).write_text(text)
        result = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path

    return run


@pytest.fixture
def post():
    """Run the post command of a bench on a folder, as the sign-off tool does."""

    def run(bench, folder):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        return subprocess.run([sys.executable, "-m", "abaxo.post", bench], cwd=ROOT,
                              env=environment, capture_output=True, text=True)

    return run

