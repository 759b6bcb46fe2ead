# ----------------------------------------------------------------------
# test_cli.py    Command line of the sweep and models commands
# ----------------------------------------------------------------------

import pytest

from erpadcurves import cli, pad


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
