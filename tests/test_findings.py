# ----------------------------------------------------------------------
# test_findings.py    Method limits on the corner sweeps
# ----------------------------------------------------------------------

import math

import pytest

from erpadcurves import models

INSIDE         = 9.99e-6
PAST           = 10.01e-6
KEYS           = ("split_difference_a", "three_stated_displacement_a", "enabled_displacement_a")
CONFIGURATIONS = ("strong", "slow", "pullup")


def summary(configuration="strong", corners=("tt_025C_3v30", "ss_125C_3v00"), **changes):
    """Every figure well inside its limit, with changes to one configuration of the first corner."""
    figures = {key: 1e-6 for key in KEYS}
    data = {"corners": {}}
    for name in corners:
        data["corners"][name] = {"configurations": {each: dict(figures) for each in CONFIGURATIONS}}
    data["corners"][corners[0]]["configurations"][configuration].update(changes)
    return data


@pytest.mark.parametrize("configuration", CONFIGURATIONS)
@pytest.mark.parametrize("key", KEYS)
def test_just_inside_passes(key, configuration):
    assert models.findings(summary(configuration, **{key: INSIDE})) == []


@pytest.mark.parametrize("configuration", CONFIGURATIONS)
@pytest.mark.parametrize("key", KEYS)
def test_just_past_is_found(key, configuration):
    found = models.findings(summary(configuration, **{key: PAST}))

    assert len(found) == 1
    assert found[0].startswith(f"tt_025C_3v30 {configuration}:") and "10.01 uA" in found[0]


@pytest.mark.parametrize("corners", [("tt_025C_3v30", "ss_125C_3v00"), ("ss_125C_3v00", "tt_025C_3v30")])
def test_both_corners_named_in_order(corners):
    data = summary(corners=corners)
    data["corners"]["tt_025C_3v30"]["configurations"]["pullup"]["split_difference_a"] = PAST
    data["corners"]["ss_125C_3v00"]["configurations"]["slow"]["enabled_displacement_a"] = 2 * PAST

    found = models.findings(data)

    assert [line.split(":")[0] for line in found] == ["ss_125C_3v00 slow", "tt_025C_3v30 pullup"]
    assert "20.02 uA" in found[0] and "10.01 uA" in found[1]


def test_every_configuration_past_is_named():
    data = summary()
    for configuration in CONFIGURATIONS:
        data["corners"]["ss_125C_3v00"]["configurations"][configuration]["three_stated_displacement_a"] = PAST

    found = models.findings(data)

    assert [line.split(":")[0] for line in found] == [f"ss_125C_3v00 {each}" for each in CONFIGURATIONS]


@pytest.mark.parametrize("key", KEYS)
def test_nan_is_found(key):
    found = models.findings(summary("slow", **{key: math.nan}))

    assert len(found) == 1 and found[0].startswith("tt_025C_3v30 slow:")


@pytest.mark.parametrize("key", KEYS)
def test_missing_figure_fails(key):
    data = summary()
    del data["corners"]["tt_025C_3v30"]["configurations"]["pullup"][key]

    with pytest.raises(KeyError):
        models.findings(data)


def test_corner_without_configurations_fails():
    data = summary()
    del data["corners"]["ss_125C_3v00"]["configurations"]

    with pytest.raises(KeyError):
        models.findings(data)
