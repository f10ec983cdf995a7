"""Where a generated record comes from: the commit that its runs were made at."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class RecordError(Exception):
    pass


def commit():
    """The short hash of the checkout's HEAD; a record with no commit to name is refused."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise RecordError("git gave no commit to name the runs by")
    return result.stdout.strip()
