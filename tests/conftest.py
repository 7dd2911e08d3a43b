import os
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def simulate(tmp_path):
    """Run one case deck in ngspice, with optional parameter overrides, and return its folder."""

    def run(deck, **params):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not installed")
        text = (CASES / deck).read_text()
        for name, value in params.items():
            text = text.replace(".control", f".param {name}={value}\n.control", 1)
        (tmp_path / deck).write_text(text)
        result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120,
                                env=dict(os.environ, SPICE_NO_DATASEEDS="1"))
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
        return tmp_path

    return run
