# ----------------------------------------------------------------------
# pad.py    Corners, configurations and models of the pad
# ----------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gpiov2.limits.toml"
RELEASE_LIMITS = ROOT / "signoff" / "gpiov2_release.limits.toml"
PAD_CONFIG = ROOT / "config" / "pad.toml"

LEVELS       = ("vddio", "vccd", "0")
CONFIG_PINS  = ("DM[2]", "DM[1]", "DM[0]", "SLOW")
STATE_PINS   = ("OE_N", "OUT", "INP_DIS")
STATES       = ("three_stated", "three_stated_inp_dis", "enabled_low", "enabled_high")
MODEL_TYPES  = ("3-state", "I/O", "Input")
ENABLES      = ("Active-Low",)

# Table kinds: a driver model holds all four I-V tables by full
# subtraction, an input model holds the clamps with any pull-up current
# of the enabled-high sweep in [POWER Clamp].
TABLE_KINDS = {"driver": ("3-state", "I/O"), "input": ("Input",)}


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vccd: float
    vddio: float
    temperature: float


@dataclass(frozen=True)
class ModelSetting:
    name: str
    configuration: str
    model_type: str
    tables: str
    enable: str
    description: str


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def corners(release=False, paths=None):
    """Corners of the CI sample, or of the release build with release=True."""
    paths = paths or ([LIMITS, RELEASE_LIMITS] if release else [LIMITS])
    found = []
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ConfigError(f"{path}: {error}") from None
        entries = data.get("corner", [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise ConfigError(f"{path}: [[corner]] entries must be tables")
        for entry in entries:
            try:
                found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                    float(entry["params"]["vddio"]), float(entry["temp"])))
            except (KeyError, TypeError, ValueError) as error:
                raise ConfigError(f"{path}: corner entry {entry.get('name', '?')} lacks or garbles {error}") from None
    names = [each.name for each in found]
    if not found:
        raise ConfigError(f"{', '.join(map(str, paths))} list no corners")
    if len(set(names)) != len(names):
        raise ConfigError(f"a corner is listed twice in {', '.join(map(str, paths))}")
    return found


def corner(name):
    """A corner of the release set, which holds every corner of the CI sample."""
    for each in corners(release=True):
        if each.name == name:
            return each
    raise ConfigError(f"no corner {name} in {LIMITS.name} or {RELEASE_LIMITS.name}")


# ----------------------------------------------------------------------
# Pad configuration
# ----------------------------------------------------------------------

def levels(section, where, pins=None):
    if not isinstance(section, dict):
        raise ConfigError(f"{where} is not a table")
    for pin, value in section.items():
        if value not in LEVELS:
            raise ConfigError(f"{where}: {pin} = {value!r} is not one of {', '.join(LEVELS)}")
    if pins is not None and sorted(section) != sorted(pins):
        raise ConfigError(f"{where} must set exactly {', '.join(pins)}, found {', '.join(section) or 'none'}")
    return section


def model_setting(entry, configurations, index):
    where = f"model entry {index + 1}"
    try:
        setting = ModelSetting(entry["name"], entry["configuration"], entry["type"], entry["tables"],
                               entry.get("enable", ""), entry["description"])
    except (KeyError, TypeError, AttributeError) as error:
        raise ConfigError(f"{where} lacks {error}") from None
    if not all(isinstance(value, str) for value in vars(setting).values()):
        raise ConfigError(f"{where}: every field must be a string")
    if setting.configuration not in configurations:
        raise ConfigError(f"{where} ({setting.name}) names no known configuration {setting.configuration!r}")
    if setting.model_type not in MODEL_TYPES:
        raise ConfigError(f"{where} ({setting.name}) has type {setting.model_type!r}, not one of {MODEL_TYPES}")
    if setting.model_type not in TABLE_KINDS.get(setting.tables, ()):
        raise ConfigError(f"{where} ({setting.name}) tables {setting.tables!r} do not suit type {setting.model_type}")
    if setting.enable not in (ENABLES if setting.tables == "driver" else ("",)):
        raise ConfigError(f"{where} ({setting.name}) has enable {setting.enable!r}")
    if not setting.name or len(setting.name.split()) != 1 or not setting.description:
        raise ConfigError(f"{where} needs a one-word name and a description")
    return setting


def pad_config(path=None):
    """config/pad.toml, checked. Models are returned in [Model Selector] order."""
    path = Path(path or PAD_CONFIG)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from None
    for section in ("supplies", "groups", "static", "configuration", "state", "model", "trip", "c_comp"):
        if section not in data:
            raise ConfigError(f"{path} has no [{section}]")
        if not isinstance(data[section], list if section == "model" else dict):
            raise ConfigError(f"{path}: [{section}] is not a table")

    levels(data["supplies"], "[supplies]")
    levels(data["static"], "[static]")
    grouped = [pin for group in ("ground", "power") for pin in data["groups"].get(group, [])]
    if sorted(grouped) != sorted(data["supplies"]):
        raise ConfigError(f"{path}: [groups] ground and power must hold every supply exactly once")
    if not data["configuration"]:
        raise ConfigError(f"{path} defines no configuration")
    for name, pins in data["configuration"].items():
        levels(pins, f"[configuration.{name}]", CONFIG_PINS)
    if sorted(data["state"]) != sorted(STATES):
        raise ConfigError(f"{path}: the states must be exactly {', '.join(STATES)}")
    for name, pins in data["state"].items():
        levels(pins, f"[state.{name}]", STATE_PINS)

    data["models"] = [model_setting(entry, data["configuration"], index) for index, entry in enumerate(data["model"])]
    names = [setting.name for setting in data["models"]]
    if len(set(names)) != len(names):
        raise ConfigError(f"{path}: a model name is used twice")
    trip = data["trip"]
    if not all(isinstance(trip.get(key), str) for key in ("configuration", "rising", "falling")) \
            or trip["configuration"] not in data["configuration"] or trip["rising"] not in STATES \
            or trip["falling"] not in STATES:
        raise ConfigError(f"{path}: [trip] must name a configuration and two states, rising and falling")
    for state in (trip["rising"], trip["falling"]):
        if data["state"][state]["INP_DIS"] != "0":
            raise ConfigError(f"{path}: [trip] state {state} turns the input buffer off")
    if not isinstance(data["c_comp"].get("configuration"), str) or \
            data["c_comp"]["configuration"] not in data["configuration"]:
        raise ConfigError(f"{path}: [c_comp] must name a configuration")
    return data


def models_of(config, configuration):
    return [setting for setting in config["models"] if setting.configuration == configuration]
