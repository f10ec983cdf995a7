import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def rc_step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    deck = folder / "rc_step.spice"
    deck.write_text((CASES / "rc_step.spice").read_text())
    run = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=30,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    return {"binary": folder / "rc_step.raw", "ascii": folder / "rc_step_ascii.raw"}
