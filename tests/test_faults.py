# ----------------------------------------------------------------------
# test_faults.py    Planted fault patches stay appliable
# ----------------------------------------------------------------------

import importlib.util
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ENTRIES = tomllib.loads((ROOT / "signoff" / "gpiov2.toml").read_text())["fault"]
NAMES = [entry["name"] for entry in ENTRIES]


def maker():
    spec = importlib.util.spec_from_file_location("make_patches", ROOT / "tests" / "faults" / "make_patches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("entry", ENTRIES, ids=NAMES)
def test_patch_applies_and_says_so(entry):
    patch = ROOT / entry["patch"]
    head = patch.read_text().splitlines()[:3]

    assert any("deliberate test bug" in line.lower() for line in head)
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout.lower() and "offset" not in done.stdout.lower()


@pytest.mark.parametrize("entry", ENTRIES, ids=NAMES)
def test_patch_is_current(entry):
    assert (ROOT / entry["patch"]).read_text() == maker().patch_text(entry["name"])


def test_every_patch_has_an_entry():
    assert sorted(maker().FAULTS) == sorted(NAMES)
