# ----------------------------------------------------------------------
# test_pad.py    Pad configuration and corner lists
# ----------------------------------------------------------------------

import re

import pytest

from erpadcurves import pad
from erpadcurves.pad import ConfigError, Corner

TEXT = pad.PAD_CONFIG.read_text()

CI_CORNERS = [
    Corner("tt_025C_3v30", "tt", 1.80, 3.30, 25.0),
    Corner("ss_125C_3v00", "ss", 1.60, 3.00, 125.0),
    Corner("ff_n40C_3v60", "ff", 1.95, 3.60, -40.0),
]
RELEASE_NAMES = ["tt_n40C_3v30", "tt_125C_3v30", "ss_n40C_3v00", "ss_025C_3v00", "ff_025C_3v60", "ff_125C_3v60"]


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def edited(tmp_path, *changes):
    """The real pad.toml with each (old, new) change made, written under tmp_path."""
    text = TEXT
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not unique in config/pad.toml"
        text = text.replace(old, new)
    path = tmp_path / "pad.toml"
    path.write_text(text)
    return path


def without(text, section):
    """text less the named table, or every table under it, and its header."""
    kept, dropping = [], False
    for line in text.splitlines(keepends=True):
        header = re.match(r"^\[\[?\s*([^\]\s]+)", line)
        if header:
            dropping = header[1] == section or header[1].startswith(section + ".")
        if not dropping:
            kept.append(line)
    return "".join(kept)


def written(tmp_path, text, name="pad.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# The real configuration
# ----------------------------------------------------------------------

def test_configurations():
    config = pad.pad_config()

    assert list(config["configuration"]) == ["strong", "slow", "pullup"]
    assert config["configuration"]["strong"] == {"DM[2]": "vccd", "DM[1]": "vccd", "DM[0]": "0", "SLOW": "0"}
    assert config["configuration"]["slow"] == {"DM[2]": "vccd", "DM[1]": "vccd", "DM[0]": "0", "SLOW": "vccd"}
    assert config["configuration"]["pullup"] == {"DM[2]": "0", "DM[1]": "vccd", "DM[0]": "0", "SLOW": "0"}


def test_states():
    config = pad.pad_config()

    assert config["state"] == {
        "three_stated":         {"OE_N": "vccd", "OUT": "0",    "INP_DIS": "0"},
        "three_stated_inp_dis": {"OE_N": "vccd", "OUT": "0",    "INP_DIS": "vccd"},
        "enabled_low":          {"OE_N": "0",    "OUT": "0",    "INP_DIS": "0"},
        "enabled_high":         {"OE_N": "0",    "OUT": "vccd", "INP_DIS": "0"},
    }


def test_supplies_fall_in_one_group_each():
    config = pad.pad_config()
    ground, power = config["groups"]["ground"], config["groups"]["power"]

    assert sorted(ground + power) == sorted(config["supplies"])
    assert all(config["supplies"][pin] == "0" for pin in ground)
    assert all(config["supplies"][pin] != "0" for pin in power)


def test_models_in_selector_order():
    config = pad.pad_config()

    assert [(setting.name, setting.configuration, setting.model_type, setting.tables, setting.enable)
            for setting in config["models"]] == [
        ("gpiov2_strong",    "strong", "3-state", "driver", "Active-Low"),
        ("gpiov2_slow",      "slow",   "3-state", "driver", "Active-Low"),
        ("gpiov2_pullup",    "pullup", "I/O",     "driver", "Active-Low"),
        ("gpiov2_in_pullup", "pullup", "Input",   "input",  ""),
    ]
    assert all(setting.description for setting in config["models"])
    assert [setting.name for setting in pad.models_of(config, "pullup")] == ["gpiov2_pullup", "gpiov2_in_pullup"]
    assert [setting.name for setting in pad.models_of(config, "slow")] == ["gpiov2_slow"]


def test_trip_and_ccomp():
    config = pad.pad_config()

    assert config["trip"] == {"configuration": "pullup", "rising": "three_stated", "falling": "three_stated"}
    assert config["c_comp"] == {"configuration": "strong"}
    for state in (config["trip"]["rising"], config["trip"]["falling"]):
        assert config["state"][state]["INP_DIS"] == "0"


# ----------------------------------------------------------------------
# Edited configurations
# ----------------------------------------------------------------------

@pytest.mark.parametrize("section", ["supplies", "groups", "static", "configuration", "state", "model", "trip",
                                     "c_comp"])
def test_missing_section(tmp_path, section):
    with pytest.raises(ConfigError, match=re.escape(f"no [{section}]")):
        pad.pad_config(written(tmp_path, without(TEXT, section)))


def test_no_configuration(tmp_path):
    with pytest.raises(ConfigError, match="no configuration"):
        pad.pad_config(written(tmp_path, without(TEXT, "configuration") + "\n[configuration]\n"))


@pytest.mark.parametrize("section", ["state.enabled_high", "state.three_stated_inp_dis"])
def test_state_missing(tmp_path, section):
    with pytest.raises(ConfigError, match="states must be exactly"):
        pad.pad_config(written(tmp_path, without(TEXT, section)))


def test_extra_state(tmp_path):
    extra = '\n[state.enabled_weak]\nOE_N    = "0"\nOUT     = "vccd"\nINP_DIS = "vccd"\n'

    with pytest.raises(ConfigError, match="states must be exactly"):
        pad.pad_config(written(tmp_path, TEXT + extra))


@pytest.mark.parametrize("old, new", [
    ('"DM[0]" = "0"\nSLOW    = "vccd"\n', '"DM[0]" = "0"\n'),
    ("[configuration.pullup]\n", '[configuration.pullup]\nOE_N    = "0"\n'),
    ('OUT     = "vccd"\n', ""),
    ("[state.enabled_low]\n", '[state.enabled_low]\nSLOW    = "0"\n'),
], ids=["configuration pin missing", "configuration pin extra", "state pin missing", "state pin extra"])
def test_pins_of_a_configuration_or_state(tmp_path, old, new):
    with pytest.raises(ConfigError, match="must set exactly"):
        pad.pad_config(edited(tmp_path, (old, new)))


@pytest.mark.parametrize("old, new, pin", [
    ('VCCHIB   = "vccd"', 'VCCHIB   = "vdd"', "VCCHIB"),
    ('VCCHIB   = "vccd"', "VCCHIB   = 1.8", "VCCHIB"),
    ('HLD_OVR           = "0"', 'HLD_OVR           = "0.0"', "HLD_OVR"),
    ('SLOW    = "vccd"', 'SLOW    = "VCCD"', "SLOW"),
    ('INP_DIS = "vccd"', 'INP_DIS = "vddio_q"', "INP_DIS"),
], ids=["supply", "supply as a number", "static pin", "configuration pin", "state pin"])
def test_unknown_level(tmp_path, old, new, pin):
    with pytest.raises(ConfigError, match=f"{pin} = .* is not one of"):
        pad.pad_config(edited(tmp_path, (old, new)))


@pytest.mark.parametrize("old, new", [
    ('"VSSD", "VSSA"]', '"VSSD"]'),
    ('"VCCD", "VCCHIB"]', '"VCCD", "VCCHIB", "VSSA"]'),
    ('"VCCD", "VCCHIB"]', '"VCCD", "VCCHIB", "VDDIO_X"]'),
], ids=["supply in no group", "supply in both groups", "unknown supply"])
def test_supply_groups(tmp_path, old, new):
    with pytest.raises(ConfigError, match=re.escape("[groups]")):
        pad.pad_config(edited(tmp_path, (old, new)))


SLOW_ENTRY    = 'name          = "gpiov2_slow"\nconfiguration = "slow"\ntype          = "3-state"\n'
PULLUP_ENABLE = 'tables        = "driver"\nenable        = "Active-Low"\ndescription   = "Strong pull-down'


@pytest.mark.parametrize("old, new, match", [
    ('configuration = "slow"\n', 'configuration = "fast"\n', "no known configuration"),
    ('type          = "I/O"', 'type          = "Output"', "has type"),
    (SLOW_ENTRY + 'tables        = "driver"', SLOW_ENTRY + 'tables        = "input"', "do not suit"),
    ('tables        = "input"\n', 'tables        = "driver"\n', "do not suit"),
    ('type          = "I/O"\ntables        = "driver"', 'type          = "I/O"\ntables        = "both"',
     "do not suit"),
    ('tables        = "input"\n', 'tables        = "input"\nenable        = "Active-Low"\n', "has enable"),
    (PULLUP_ENABLE, PULLUP_ENABLE.replace('enable        = "Active-Low"\n', ""), "has enable"),
    (PULLUP_ENABLE, PULLUP_ENABLE.replace("Active-Low", "Active-High"), "has enable"),
    ('description   = "Input with weak pull-up, DM=010, OE_N=0, OUT=1, CMOS input"\n', "", "lacks"),
    ('type          = "Input"\n', "", "lacks"),
    ('name          = "gpiov2_slow"', 'name          = "gpiov2 slow"', "one-word name"),
    ('name          = "gpiov2_slow"', 'name          = "gpiov2_strong"', "used twice"),
], ids=["unknown configuration", "unknown type", "3-state with input tables", "Input with driver tables",
        "unknown tables kind", "Input with an enable", "driver without an enable", "driver active high",
        "no description", "no type", "name of two words", "duplicated name"])
def test_model_entry(tmp_path, old, new, match):
    with pytest.raises(ConfigError, match=match):
        pad.pad_config(edited(tmp_path, (old, new)))


@pytest.mark.parametrize("old, new, section", [
    ('configuration = "pullup"\nrising', 'configuration = "fast"\nrising', "trip"),
    ('rising        = "three_stated"', 'rising        = "three_state"', "trip"),
    ('falling       = "three_stated"\n', "", "trip"),
    ('falling       = "three_stated"', 'falling       = "three_staged"', "trip"),
    ('rising        = "three_stated"\nfalling       = "three_stated"', 'state         = "three_stated"', "trip"),
    ('[c_comp]\nconfiguration = "strong"', '[c_comp]\nconfiguration = "weak"', "c_comp"),
], ids=["unknown trip configuration", "unknown rising state", "no falling state", "unknown falling state",
        "single trip state", "unknown c_comp configuration"])
def test_trip_and_ccomp_entries(tmp_path, old, new, section):
    with pytest.raises(ConfigError, match=re.escape(f"[{section}] must name")):
        pad.pad_config(edited(tmp_path, (old, new)))


@pytest.mark.parametrize("old, new", [
    ('configuration = "pullup"\nrising', 'configuration = "slow"\nrising'),
    ('falling       = "three_stated"', 'falling       = "enabled_low"'),
    ('[c_comp]\nconfiguration = "strong"', '[c_comp]\nconfiguration = "pullup"'),
    ('description   = "Input with weak pull-up', 'enable        = ""\ndescription   = "Input with weak pull-up'),
], ids=["trip on slow", "falling on enabled low", "c_comp on pullup", "input model with empty enable"])
def test_other_valid_choices(tmp_path, old, new):
    assert pad.pad_config(edited(tmp_path, (old, new)))["models"]


@pytest.mark.parametrize("section, value", [
    ("supplies", '"vddio"'),
    ("static", "3"),
    ("state", '"three_stated"'),
    ("model", '"gpiov2_strong"'),
    ("groups", '"VSSIO"'),
    ("configuration", '"strong"'),
    ("trip", '"pullup"'),
    ("c_comp", '"strong"'),
])
def test_section_given_as_a_plain_value(tmp_path, section, value):
    with pytest.raises(ConfigError):
        pad.pad_config(written(tmp_path, f"{section} = {value}\n" + without(TEXT, section)))


@pytest.mark.parametrize("old, new", [
    ('name          = "gpiov2_slow"', "name          = 5"),
    ('configuration = "slow"\n', 'configuration = ["slow"]\n'),
    ('tables        = "input"', 'tables        = ["input"]'),
    ('configuration = "pullup"\nrising', 'configuration = ["pullup"]\nrising'),
    ('type          = "Input"', 'type          = ["Input"]'),
    ('rising        = "three_stated"', 'rising        = ["three_stated"]'),
], ids=["model name", "model configuration", "model tables", "trip configuration", "model type", "trip rising"])
def test_entry_of_the_wrong_toml_type(tmp_path, old, new):
    with pytest.raises(ConfigError):
        pad.pad_config(edited(tmp_path, (old, new)))


@pytest.mark.parametrize("old, new", [
    ('rising        = "three_stated"', 'rising        = "three_stated_inp_dis"'),
    ('falling       = "three_stated"', 'falling       = "three_stated_inp_dis"'),
], ids=["rising", "falling"])
def test_trip_state_with_the_input_buffer_off(tmp_path, old, new):
    with pytest.raises(ConfigError):
        pad.pad_config(edited(tmp_path, (old, new)))


@pytest.mark.parametrize("text", [
    "[supplies\nVDDIO = vddio\n",
    TEXT.replace('VDDIO    = "vddio"', "VDDIO    = vddio", 1),
    TEXT + '\n[supplies]\nVDDIO = "vddio"\n',
    "\x00\x01pad",
], ids=["broken header", "bare value", "table defined twice", "binary"])
def test_not_toml(tmp_path, text):
    with pytest.raises(ConfigError):
        pad.pad_config(written(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(ConfigError):
        pad.pad_config(tmp_path / "absent.toml")


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def corner_entry(name, process="tt", vdd="1.80", temp="25", params="{vddio = 3.30}"):
    lines = ["[[corner]]", f'name    = "{name}"']
    for key, value in (("process", f'"{process}"' if process else None), ("vdd", vdd), ("temp", temp),
                       ("params", params)):
        if value is not None:
            lines.append(f"{key:<7} = {value}")
    return "\n".join(lines) + "\n"


def limits(tmp_path, name, *entries):
    return written(tmp_path, 'kind = "models"\nkit  = "sky130"\n\n' + "\n".join(entries), name)


def test_ci_corners():
    assert pad.corners() == CI_CORNERS


def test_release_corners():
    found = pad.corners(release=True)

    assert len(found) == 9
    assert found[:3] == CI_CORNERS
    assert [each.name for each in found[3:]] == RELEASE_NAMES
    assert {(each.process, each.vccd, each.vddio) for each in found} == \
        {(each.process, each.vccd, each.vddio) for each in CI_CORNERS}
    assert sorted({each.temperature for each in found}) == [-40.0, 25.0, 125.0]


def test_corner_by_name():
    assert pad.corner("ss_125C_3v00") == CI_CORNERS[1]
    assert pad.corner("ff_125C_3v60") == Corner("ff_125C_3v60", "ff", 1.95, 3.60, 125.0)
    with pytest.raises(ConfigError, match="no corner"):
        pad.corner("tt_025C_1v80")


def test_corners_of_given_files_in_order(tmp_path):
    first = limits(tmp_path, "first.toml", corner_entry("b_corner", vdd="1.70", temp="-10"))
    second = limits(tmp_path, "second.toml", corner_entry("a_corner", process="ss", params="{vddio = 3.12}"))

    assert pad.corners(paths=[first, second]) == [Corner("b_corner", "tt", 1.70, 3.30, -10.0),
                                                  Corner("a_corner", "ss", 1.80, 3.12, 25.0)]
    assert [each.name for each in pad.corners(paths=[second, first])] == ["a_corner", "b_corner"]


@pytest.mark.parametrize("entry", [
    corner_entry("tt_x", params="{}"),
    corner_entry("tt_x", params="{vdd = 3.30}"),
    corner_entry("tt_x", params=None),
    corner_entry("tt_x", params="3.30"),
    corner_entry("tt_x", params='{vddio = "3.3 V"}'),
    corner_entry("tt_x", vdd=None),
    corner_entry("tt_x", vdd='"1.8V"'),
    corner_entry("tt_x", temp=None),
    corner_entry("tt_x", process=None),
], ids=["params empty", "no vddio", "no params", "params a number", "vddio with unit", "no vdd", "vdd with unit",
        "no temp", "no process"])
def test_corner_entry_lacking_a_value(tmp_path, entry):
    path = limits(tmp_path, "limits.toml", corner_entry("tt_ok"), entry)

    with pytest.raises(ConfigError, match="tt_x"):
        pad.corners(paths=[path])


def test_duplicated_corner_in_one_file(tmp_path):
    path = limits(tmp_path, "limits.toml", corner_entry("tt_a"), corner_entry("tt_b"), corner_entry("tt_a", temp="125"))

    with pytest.raises(ConfigError, match="twice"):
        pad.corners(paths=[path])


@pytest.mark.parametrize("reverse", [False, True])
def test_duplicated_corner_across_files(tmp_path, reverse):
    first = limits(tmp_path, "first.toml", corner_entry("tt_a"), corner_entry("tt_b"))
    second = limits(tmp_path, "second.toml", corner_entry("tt_c"), corner_entry("tt_a", process="ss"))
    paths = [second, first] if reverse else [first, second]

    with pytest.raises(ConfigError, match="twice"):
        pad.corners(paths=paths)


@pytest.mark.parametrize("reverse", [False, True])
def test_garbled_limits_file(tmp_path, reverse):
    good = limits(tmp_path, "good.toml", corner_entry("tt_a"))
    garbled = written(tmp_path, "[[corner]\nname = tt_b\n", "garbled.toml")
    paths = [garbled, good] if reverse else [good, garbled]

    with pytest.raises(ConfigError, match="garbled.toml"):
        pad.corners(paths=paths)


def test_missing_limits_file(tmp_path):
    good = limits(tmp_path, "good.toml", corner_entry("tt_a"))

    with pytest.raises(ConfigError, match="absent.toml"):
        pad.corners(paths=[good, tmp_path / "absent.toml"])


def test_limits_file_without_corners(tmp_path):
    with pytest.raises(ConfigError, match="no corners"):
        pad.corners(paths=[limits(tmp_path, "limits.toml")])


@pytest.mark.parametrize("text", ['corner = ["tt_025C_3v30"]\n', 'corner = "tt_025C_3v30"\n'],
                         ids=["array of strings", "string"])
def test_corner_entry_not_a_table(tmp_path, text):
    with pytest.raises(ConfigError):
        pad.corners(paths=[written(tmp_path, text, "limits.toml")])
