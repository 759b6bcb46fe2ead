# ----------------------------------------------------------------------
# test_faults.py    Planted fault patches stay appliable
# ----------------------------------------------------------------------

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ENTRIES = tomllib.loads((ROOT / "signoff" / "gpiov2.toml").read_text())["fault"]


@pytest.mark.parametrize("entry", ENTRIES, ids=[entry["name"] for entry in ENTRIES])
def test_patch_applies_and_says_so(entry):
    patch = ROOT / entry["patch"]
    head = patch.read_text().splitlines()[:3]

    assert any("deliberate test bug" in line.lower() for line in head)
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout.lower() and "offset" not in done.stdout.lower()
