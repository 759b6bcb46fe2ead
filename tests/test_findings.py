# ----------------------------------------------------------------------
# test_findings.py    Method limits on the corner sweeps
# ----------------------------------------------------------------------

import math

import pytest

from erpadcurves import models

INSIDE = 9.99e-6
PAST = 10.01e-6


def summary(**changes):
    corner = {"split_difference_a": 1e-6, "three_stated_displacement_a": 1e-6, "enabled_displacement_a": 1e-6}
    first = dict(corner, **changes)
    return {"corners": {"tt_025C_3v30": first, "ss_125C_3v00": dict(corner)}}


@pytest.mark.parametrize("key", ["split_difference_a", "three_stated_displacement_a", "enabled_displacement_a"])
def test_just_inside_passes(key):
    assert models.findings(summary(**{key: INSIDE})) == []


@pytest.mark.parametrize("key", ["split_difference_a", "three_stated_displacement_a", "enabled_displacement_a"])
def test_just_past_is_found(key):
    found = models.findings(summary(**{key: PAST}))

    assert len(found) == 1
    assert found[0].startswith("tt_025C_3v30:") and "10.01 uA" in found[0]


def test_both_corners_named_in_order():
    data = summary(split_difference_a=PAST)
    data["corners"]["ss_125C_3v00"]["enabled_displacement_a"] = 2 * PAST

    found = models.findings(data)

    assert [line.split(":")[0] for line in found] == ["ss_125C_3v00", "tt_025C_3v30"]


def test_nan_is_found():
    assert models.findings(summary(split_difference_a=math.nan))


def test_missing_figure_fails():
    data = summary()
    del data["corners"]["tt_025C_3v30"]["enabled_displacement_a"]

    with pytest.raises(KeyError):
        models.findings(data)
