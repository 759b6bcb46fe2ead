# ----------------------------------------------------------------------
# test_cli.py    Command line of the sweep and models commands
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from erpadcurves import cli, pad, qa
from erpadcurves.ibis import writer

ROOT = Path(__file__).resolve().parent.parent


def test_ramps_by_name():
    config = pad.pad_config()

    assert cli.parse_ramps(["strong.enabled_low", "pullup.three_stated"], config) == [
        ("strong", "enabled_low"), ("pullup", "three_stated")]
    assert cli.parse_ramps(None, config) is None


@pytest.mark.parametrize("name", ["strong", "strong.enabled", "fast.enabled_low", "strong.enabled_low.x", ""])
def test_unknown_ramp_fails(name):
    with pytest.raises(pad.ConfigError, match="unknown ramp"):
        cli.parse_ramps([name], pad.pad_config())


def test_sweep_without_netlist_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "NETLIST", tmp_path / "absent.spice")

    with pytest.raises(SystemExit, match="netlist command first"):
        cli.main(["sweep"])


def test_sweep_of_an_unknown_corner_stops(tmp_path, monkeypatch):
    netlist = tmp_path / "pad.spice"
    netlist.write_text("* pad\n")
    monkeypatch.setattr(cli, "NETLIST", netlist)

    # A release corner is unknown to the CI sample
    with pytest.raises(SystemExit, match="unknown corner"):
        cli.main(["sweep", "--corner", "tt_125C_3v30"])


def test_models_of_an_empty_build_fails(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "models"]) == 1
    assert "sweeps.npz is missing" in capsys.readouterr().err


# ----------------------------------------------------------------------
# QA in the models command and the QA gate
# ----------------------------------------------------------------------

def synthetic_build(build, release=False):
    import synthetic

    for index, corner in enumerate(pad.corners(release=True)):
        if release or corner in pad.corners():
            synthetic.write_session(build / "runs" / corner.name, index, corner,
                                    {configuration: synthetic.DRIVE for configuration in synthetic.CONFIGURATIONS})
    return build


@pytest.fixture(scope="module")
def release_build(tmp_path_factory):
    build = synthetic_build(tmp_path_factory.mktemp("release"), release=True)
    assert cli.main(["--build", str(build), "models", "--release"]) == 0
    return build


def milliamps_as_amps(monkeypatch):
    # The test's copy of the mA fault: every current is written 1000 times too large
    monkeypatch.setattr(writer, "format_current", lambda value: writer.format_number(value * 1e3))


def test_models_exit_0_on_a_finding_that_qa_fails(tmp_path, monkeypatch, capsys):
    build = synthetic_build(tmp_path)
    milliamps_as_amps(monkeypatch)

    assert cli.main(["--build", str(build), "models"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"qa: full \S+gpiov2.ibs: [1-9]\d* findings", out)
    assert "| full | gpiov2.ibs | 0 |" not in (build / "reports" / "qa.md").read_text()

    assert cli.main(["qa", str(build / "ibis" / "gpiov2.ibs")]) == 1
    assert "finding: " in capsys.readouterr().out
    assert cli.main(["--build", str(build), "qa", "--gate", str(tmp_path / "absent")]) == 1


@pytest.mark.parametrize("name", ["gpiov2.ibs", "candidates/gpiov2.ibs", "gpiov2_tt_025c.ibs"])
def test_qa_of_a_clean_file_passes(release_build, capsys, name):
    assert cli.main(["qa", str(release_build / "ibis" / name)]) == 0
    assert "finding" not in capsys.readouterr().out


def test_qa_of_an_unreadable_file_names_the_line(release_build, tmp_path, capsys):
    # The driver models stand in the candidates file, since they missed the line rows
    text = (release_build / "ibis" / "candidates" / "gpiov2.ibs").read_text().splitlines()
    row = next(number for number, line in enumerate(text) if line.startswith("[Pulldown]")) + 2
    text[row] = " ".join(text[row].split()[:3])
    garbled = tmp_path / "gpiov2.ibs"
    garbled.write_text("\n".join(text) + "\n")

    assert cli.main(["qa", str(garbled)]) == 2
    assert f"gpiov2.ibs:{row + 1}: [Pulldown] row needs 4 columns" in capsys.readouterr().out
    assert cli.main(["qa", str(tmp_path / "absent.ibs")]) == 2
    assert cli.main(["qa"]) != 0


def planted(build):
    """A 12 A row in the typ [GND Clamp] of the 125 C file, past the 10 A bound."""
    path = build / "ibis" / "gpiov2_125c.ibs"
    lines = path.read_text().splitlines()
    row = next(number for number, line in enumerate(lines) if line.startswith("[GND Clamp]")) + 2
    words = lines[row].split()
    lines[row] = lines[row].replace(words[1], "-12", 1)
    path.write_text("\n".join(lines) + "\n")
    return qa.findings(qa.check(path))


def test_release_gate_stops_on_an_unlisted_finding_and_passes_a_listed_one(release_build, tmp_path, capsys):
    build = tmp_path / "build"
    shutil.copytree(release_build / "ibis", build / "ibis")
    found = planted(build)
    assert found and all(finding.file == "gpiov2_125c.ibs" for finding in found)

    rows = [f"{finding.key}  measured {finding.measured}; the row is planted by the test" for finding in found]
    listed = tmp_path / "listed"
    listed.write_text("# pending\n\n" + "\n".join(rows) + "\n")
    assert cli.main(["--build", str(build), "qa", "--gate", str(listed), "--release"]) == 0
    assert "listed: " in capsys.readouterr().out

    # the CI gate reads gpiov2.ibs alone, where the 125 C rows are not stale
    assert cli.main(["--build", str(build), "qa", "--gate", str(listed)]) == 0

    unlisted = tmp_path / "unlisted"
    unlisted.write_text("\n".join(rows[1:]) + "\n")
    assert cli.main(["--build", str(build), "qa", "--gate", str(unlisted), "--release"]) == 1
    assert f"finding: {found[0].key}" in capsys.readouterr().out

    # a listed value that is no longer the measured one does not cover it
    other = tmp_path / "other"
    other.write_text("\n".join([rows[0].replace("measured ", "measured 1"), *rows[1:]]) + "\n")
    assert cli.main(["--build", str(build), "qa", "--gate", str(other), "--release"]) == 1

    # a row under which nothing fails must go
    stale = tmp_path / "stale"
    stale.write_text("\n".join(rows + ["qa:gpiov2_n40c.ibs:gpiov2_strong:typ:pulldown:current  measured 11.0 A"]))
    assert cli.main(["--build", str(build), "qa", "--gate", str(stale), "--release"]) == 1
    assert "stale row: qa:gpiov2_n40c.ibs" in capsys.readouterr().out


def test_release_runs_the_gate_after_writing_the_four_files():
    # Dry run only: make prints the recipe of every target and runs none.
    printed = subprocess.run(["make", "-n", "-B", "release"], cwd=ROOT, capture_output=True, text=True, check=True)
    lines = printed.stdout.splitlines()
    models = next(index for index, line in enumerate(lines) if "erpadcurves models --release" in line)
    gate = next(index for index, line in enumerate(lines) if "erpadcurves qa --gate signoff/pending --release" in line)
    assert gate > models
