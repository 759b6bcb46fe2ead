# ----------------------------------------------------------------------
# models.py    IBIS files of the pad from the corner sweeps
# ----------------------------------------------------------------------

import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import __version__, ibis, iv, pad, s2ibis, sweep, vt
from .line import solver as line_solver

ROOT = Path(__file__).resolve().parent.parent
IBIS_CONFIG = ROOT / "config" / "ibis.toml"
SPLIT_LIMIT_A = 10e-6
DISPLACEMENT_LIMIT_A = 10e-6
COLUMNS = ("typ", "min", "max")
CANDIDATES = "candidates"      # folder of the left-out models under build/ibis

# Enabled sweeps and sums that each kind of model must reproduce
MODEL_STATES = {"driver": ("enabled_low", "enabled_high", "three_stated"), "input": ("enabled_high",)}

# Folder of each subtraction scheme's files under build/ibis
SUBFOLDERS = {"full": "", "s2ibis": "s2ibis"}


def ibis_config(path=None):
    return tomllib.loads(Path(path or IBIS_CONFIG).read_text())


def run_folder(build, corner_name):
    return Path(build) / "runs" / corner_name


REPORT_KEYS = ("c_comp_f", "ramps", "trip", "library", "process", "temperature_c", "ngspice")


def load_corner(build, corner, config):
    """Columns of every configuration at one corner, and the session's report."""
    folder = run_folder(build, corner.name)
    if not (folder / "sweeps.npz").is_file():
        raise FileNotFoundError(f"{folder}/sweeps.npz is missing: run the sweeps first")
    report = json.loads((folder / "report.json").read_text())
    missing = [key for key in REPORT_KEYS if key not in report]
    if missing:
        raise KeyError(f"{folder}/report.json lacks {', '.join(missing)}")
    report["waveforms"] = {run.name: vt.load(folder / "vt", run) for run in vt.runs_of(config)}
    if (folder / "vt" / "vt.json").is_file():
        report["vt"] = json.loads((folder / "vt" / "vt.json").read_text())
    columns = {}
    for configuration in config["configuration"]:
        sweeps = sweep.load_sweeps(folder, configuration, iv.STATES)
        try:
            columns[configuration] = iv.split_corner(corner.name, corner.vddio, corner.temperature, sweeps)
        except iv.IVError as error:
            raise iv.IVError(f"{folder}/sweeps.npz, {configuration} configuration: {error}") from None
    return columns, report


def files_of(config, chosen):
    """IBIS file entries whose three corners all belong to the chosen corners."""
    names = {corner.name for corner in chosen}
    entries = [entry for entry in config["ibis"]["file"] if {entry["typical"], *entry["others"]} <= names]
    if not entries:
        raise KeyError(f"no IBIS file of {IBIS_CONFIG.name} has all its corners among {', '.join(sorted(names))}")
    return entries


def shown(path):
    """A file's name, with its folder where it is a candidates file of the same name."""
    path = Path(path)
    return f"{CANDIDATES}/{path.name}" if path.parent.name == CANDIDATES else path.name


def corners_of(entry):
    return {entry["typical"], *entry["others"]}


def single_corner(entry):
    return corners_of(entry) == {entry["typical"]}


# ----------------------------------------------------------------------
# Left-out models
# ----------------------------------------------------------------------

BERGERON_LIMITS = (ROOT / "signoff" / "gpiov2_bergeron.limits.toml",
                   ROOT / "signoff" / "gpiov2_bergeron_release.limits.toml")
ENTRY_FIELDS = ("model", "corner", "row", "figure", "load", "edge", "commit")
COMMIT = re.compile(r"[0-9a-f]{7,40}")
PENDING_PREFIX = "plan:left_out:"


class EntryError(ValueError):
    pass


@dataclass(frozen=True)
class LeftOut:
    """A model that missed a locked line row at one corner."""
    model: str
    corner: str
    row: str
    figure: float
    load: str
    edge: str
    commit: str

    @property
    def key(self):
        return f"{PENDING_PREFIX}{self.model}:{self.corner}"

    @property
    def reason(self):
        return f"{self.row} {self.figure:g} ({self.load} {self.edge}), run of commit {self.commit}"


def line_rows(paths=BERGERON_LIMITS):
    """{row name: corners} of the locked line rows."""
    rows = {}
    for path in paths:
        try:
            specs = tomllib.loads(Path(path).read_text())["spec"]
            rows.update({spec["name"]: set(spec["corners"]) for spec in specs})
        except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
            raise EntryError(f"{path}: no readable [[spec]] rows ({error})") from None
    return rows


def line_runs(config):
    """{(model, corner): commit} of the recorded line runs of the output models."""
    drivers = {setting.name for setting in config["models"] if setting.tables == "driver"}
    known = {corner.name for corner in pad.corners(release=True)}
    found = {}
    for index, run in enumerate(config["ibis"].get("line_run", [])):
        where = f"{IBIS_CONFIG.name}: line_run entry {index + 1}"
        if not isinstance(run, dict) or set(run) != {"corner", "models", "commit"}:
            raise EntryError(f"{where} must give exactly corner, models and commit")
        if run["corner"] not in known:
            raise EntryError(f"{where} names no known corner {run['corner']!r}")
        if not isinstance(run["commit"], str) or not COMMIT.fullmatch(run["commit"]):
            raise EntryError(f"{where} has no commit hash")
        if not isinstance(run["models"], list) or not run["models"] or set(run["models"]) - drivers:
            raise EntryError(f"{where}: models must name output models of config/pad.toml")
        for model in run["models"]:
            if (model, run["corner"]) in found:
                raise EntryError(f"{where} records {model} at {run['corner']} a second time")
            found[(model, run["corner"])] = run["commit"]
    return found


def entry_of(raw, index, runs, rows):
    where = f"{IBIS_CONFIG.name}: left_out entry {index + 1}"
    if not isinstance(raw, dict) or set(raw) != set(ENTRY_FIELDS):
        raise EntryError(f"{where} must give exactly {', '.join(ENTRY_FIELDS)}")
    figure = raw["figure"]
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise EntryError(f"{where} has no readable figure")
    if not all(isinstance(raw[key], str) for key in ENTRY_FIELDS if key != "figure"):
        raise EntryError(f"{where}: every field but figure must be a string")
    entry = LeftOut(**{**raw, "figure": float(figure)})
    if (entry.model, entry.corner) not in runs:
        raise EntryError(f"{where}: no line_run records {entry.model} at {entry.corner}")
    if entry.commit != runs[(entry.model, entry.corner)]:
        raise EntryError(f"{where}: commit {entry.commit} is not that of the line run of {entry.corner}")
    if entry.corner not in rows.get(entry.row, ()):
        raise EntryError(f"{where}: {entry.row} is no locked line row at {entry.corner}")
    if not entry.figure > 1.0:
        raise EntryError(f"{where}: figure {entry.figure:g} meets its row, so it is no miss")
    if entry.load not in line_solver.loads(1.0):
        raise EntryError(f"{where} names no load {entry.load!r} of {line_solver.LINE_CONFIG.name}")
    if entry.edge not in line_solver.EDGES:
        raise EntryError(f"{where} names no edge {entry.edge!r}")
    return entry


def left_out_entries(config):
    """Every left-out entry of config/ibis.toml, checked."""
    runs, rows = line_runs(config), line_rows()
    entries = config["ibis"].get("left_out", [])
    if not isinstance(entries, list):
        raise EntryError(f"{IBIS_CONFIG.name}: left_out must be a list of tables")
    found = [entry_of(raw, index, runs, rows) for index, raw in enumerate(entries)]
    keys = [(entry.model, entry.corner) for entry in found]
    if len(set(keys)) != len(keys):
        raise EntryError(f"{IBIS_CONFIG.name}: a model and corner has two left_out entries")
    return found


def exclusions(config):
    """{model: (corners it is left out at, or None for every corner; its entries)}.

    A model that missed at every corner at which it was measured is left
    out of every file, because its miss does not follow the corner.
    """
    entries, runs = left_out_entries(config), line_runs(config)
    found = {}
    for model in sorted({entry.model for entry in entries}):
        own = [entry for entry in entries if entry.model == model]
        measured = {corner for name, corner in runs if name == model}
        missed = {entry.corner for entry in own}
        found[model] = (None if missed == measured else missed, own)
    return found


def split_models(config, entry, excluded=None):
    """(written settings, {left-out setting name: its entries}) of one file entry."""
    excluded = exclusions(config) if excluded is None else excluded
    written, left = [], {}
    for setting in config["models"]:
        corners, own = excluded.get(setting.name, (set(), []))
        if corners is None:
            left[setting.name] = own
        elif corners & corners_of(entry):
            left[setting.name] = [each for each in own if each.corner in corners_of(entry)]
        else:
            written.append(setting)
    return written, left


def pending_check(config, pending_text):
    """Differences between the left-out entries and the plan:left_out rows of the pending list."""
    wanted = {entry.key: entry for entry in left_out_entries(config)}
    rows, problems = {}, []
    for line in pending_text.splitlines():
        if not line.startswith(PENDING_PREFIX):
            continue
        words = line.split(None, 1)
        if len(words[0].split(":")) != 4 or len(words) != 2:
            problems.append(f"garbled row: {line}")
            continue
        if words[0] in rows:
            problems.append(f"row listed twice: {words[0]}")
        rows[words[0]] = words[1]
    for key, entry in wanted.items():
        if key not in rows:
            problems.append(f"missing row: {key} {entry.reason}")
        elif not rows[key].startswith(entry.reason):
            problems.append(f"row {key} does not begin with '{entry.reason}'")
    problems += [f"extra row: {key}, which config/ibis.toml does not list" for key in rows if key not in wanted]
    return problems


# ----------------------------------------------------------------------
# One file
# ----------------------------------------------------------------------

def iv_table(columns, values, key, axis):
    typ, low, high = (values[column.corner][key] for column in columns)
    return ibis.IVTable(axis, typ, low, high)


def timing(setting, columns, reports, config):
    """[Ramp] and the four waveforms of an output model, one time grid a table.

    [Ramp] takes the rising edge into the fixture to ground and the falling
    edge into the fixture to Vcc, each over its own full swing.
    """
    resistance = vt.settings(config)["r_fixture_ohm"]
    found = {edge: [] for edge in vt.EDGES}
    for edge in vt.EDGES:
        for fixture in vt.FIXTURES:
            name = vt.Run(setting.configuration, edge, fixture).name
            dense = [reports[column.corner]["waveforms"][name] for column in columns]
            grid = vt.time_grid([(time, volts, vt.table_tolerance(volts)) for time, volts in dense])
            levels = ibis.Triple(*(0.0 if fixture == "gnd" else column.vcc for column in columns))
            found[edge].append(ibis.Waveform(resistance, levels, grid,
                                             *(np.interp(grid, time, volts) for time, volts in dense)))

    def rates(name):
        pairs = [vt.ramp_rate(*reports[column.corner]["waveforms"][name]) for column in columns]
        return ibis.Triple(*(pair[0] for pair in pairs)), ibis.Triple(*(pair[1] for pair in pairs))

    rising = rates(vt.Run(setting.configuration, "rising", "gnd").name)
    falling = rates(vt.Run(setting.configuration, "falling", "vcc").name)
    return ibis.Ramp(*rising, *falling, r_load=resistance), found["rising"], found["falling"]


def model_of(setting, columns, reports, reduction, config):
    values = {column.corner: iv.table_values(column, reduction) for column in columns}
    triple = lambda pick: ibis.Triple(*(pick(column) for column in columns))
    driver = setting.tables == "driver"
    receives = setting.model_type in ibis.RECEIVER_TYPES
    ramp, rising, falling = timing(setting, columns, reports, config) if driver else (None, [], [])
    return ibis.Model(
        name=setting.name,
        model_type=setting.model_type,
        c_comp=triple(lambda column: reports[column.corner]["c_comp_f"]),
        voltage_range=triple(lambda column: column.vcc),
        temperature_range=triple(lambda column: column.temperature),
        pulldown=iv_table(columns, values, "pulldown", reduction.v_axis) if driver else None,
        pullup=iv_table(columns, values, "pullup", reduction.vcc_axis) if driver else None,
        gnd_clamp=iv_table(columns, values, "gnd_clamp", reduction.v_axis),
        power_clamp=iv_table(columns, values, "power_clamp", reduction.vcc_axis),
        corners=ibis.Triple(*(column.corner for column in columns)),
        description=setting.description,
        enable=setting.enable,
        vinl=triple(lambda column: reports[column.corner]["trip"]["vinl_v"]) if receives else None,
        vinh=triple(lambda column: reports[column.corner]["trip"]["vinh_v"]) if receives else None,
        ramp=ramp,
        rising=rising,
        falling=falling,
    )


SUBTRACTION_NOTES = {
    "full": ["The pull-down and pull-up tables are the enabled sweeps less both clamps, over the whole range."],
    "s2ibis": ["Subtraction s2ibis: the pull-down and pull-up tables are the s2ibis-style hybrid, not full subtraction.",
               "The pull-down table is the enabled-low sweep less the GND clamp below 0 V, as simulated from 0 V to",
               f"Vcc, and above Vcc a line through the points at Vcc and {s2ibis.STEPS} sweep steps below it. The pull-up",
               "table is made the same way in Vcc - V, with the POWER clamp."],
}


CCOMP_NOTES = ["C_comp is that of the kit netlist, which has no layout parasitics and no drain areas, so it leaves",
               "out the pad's metal and wiring and the drivers' drain-junction area."]

# Holds while the line runs of config/ibis.toml leave gpiov2_strong at
# tt_025C_3v30 as the only output model and corner that met the rows
RECEIVER_NOTES = ["The Input model gpiov2_in_pullup has no line rows of its own. On the line it met them only as the",
                  "receiver of gpiov2_strong at tt_025C_3v30."]


def file_notes(columns, reports, config, subtraction="full"):
    notes = [
        "Die only, no package.",
        *CCOMP_NOTES,
        "Currents are positive into the pad.",
        "Every value comes from ngspice runs of the kit netlist by erpadcurves.",
        *SUBTRACTION_NOTES[subtraction],
        "The [POWER Clamp] of an Input model holds the pull-up current of its enabled-high sweep.",
        f"Vinl and Vinh are the pad voltages where IN crosses VCCD/2, {config['trip']['configuration']} "
        f"configuration, on a pad ramp down and up.",
    ]
    for column in {column.corner: column for column in columns}.values():
        report = reports[column.corner]
        notes.append(f"{column.corner}: {report['ngspice']}, {Path(report['library'].split(' section ')[0]).name} "
                     f"section {report['process']}, {report['temperature_c']:g} C")
    return notes


def ranked(columns_by_configuration, entry, configuration):
    typical = columns_by_configuration[configuration][entry["typical"]]
    if single_corner(entry):
        return [typical.corner] * len(COLUMNS)
    others = [columns_by_configuration[configuration][name] for name in entry["others"]]
    return [column.corner for column in iv.order_columns([typical, *others], typical.corner)]


def left_out_notes(left, candidate):
    if not left:
        return []
    if candidate:
        notes = ["Candidates only: the models below missed a locked line row at a corner of this file, so they",
                 "are left out of the written file of the same name. They are kept for the benches and for a",
                 "new line measurement, and are not signed off. The Input models are the line runs' receivers."]
    else:
        notes = ["Left out of this file after a miss of a locked line row (a model that missed at every corner",
                 "that was run is left out of every file):"]
    for name, entries in left.items():
        notes += [f"{name}: {entry.reason}, at {entry.corner}" for entry in entries]
    return notes


def write_file(entry, columns, reports, config, folder, subtraction="full", settings=None, left=None,
               candidate=False):
    """Write one file. columns[configuration][corner] are the corner columns.

    settings are the models to write, by default every model. The s2ibis
    subtraction makes the driver models' tables hybrid and keeps the order
    of the full-subtraction columns.
    """
    rank = config["ibis"]["ranked_by"]
    order = ranked(columns, entry, rank)
    own_orders = {configuration: ranked(columns, entry, configuration) for configuration in config["configuration"]}

    models, reductions = [], {}
    for setting in settings if settings is not None else config["models"]:
        chosen = [columns[setting.configuration][name] for name in order]
        if subtraction == "s2ibis" and setting.tables == "driver":
            chosen = [s2ibis.hybrid_column(column) for column in chosen]
        if setting.tables == "input":
            chosen = [iv.input_column(column) for column in chosen]
        reduction = iv.reduce(chosen)
        models.append(model_of(setting, chosen, reports, reduction, config))
        reductions[setting.name] = reduction
    notes = file_notes([columns[rank][name] for name in order], reports, config, subtraction)
    data = ibis.IbisFile(
        file_name=entry["name"], file_rev=__version__, source="erpadcurves " + __version__,
        notes=notes + RECEIVER_NOTES + left_out_notes(left or {}, candidate),
        component=config["ibis"]["component"], manufacturer=config["ibis"]["manufacturer"],
        selector=config["ibis"]["selector"], models=models,
    )
    path = Path(folder) / entry["name"]
    path.parent.mkdir(parents=True, exist_ok=True)
    ibis.write(data, path)
    return path, order, own_orders, reductions


def write_entry(entry, columns, reports, config, folder, subtraction="full", excluded=None):
    """The file of one entry and, where a model is left out of it, its candidates file.

    Returns (path, written settings) of each file written.
    """
    written, left = split_models(config, entry, excluded)
    done = []
    path, *rest = write_file(entry, columns, reports, config, folder, subtraction, written, left)
    done.append((path, written, rest))
    if left:
        receivers = [setting for setting in config["models"] if setting.tables == "input"]
        chosen = [setting for setting in config["models"] if setting.name in left] + receivers
        path, *rest = write_file(entry, columns, reports, config, Path(folder) / CANDIDATES, subtraction, chosen,
                                 left, candidate=True)
        done.append((path, chosen, rest))
    return done


# ----------------------------------------------------------------------
# Read back
# ----------------------------------------------------------------------

def summed_tables(model, column_name, vcc, v, state):
    """Sum of the written tables of one column at pad voltages v, for one state."""
    def at(table, voltage):
        return iv.interpolate(table.voltage, getattr(table, column_name), voltage)

    total = at(model.gnd_clamp, v) + at(model.power_clamp, vcc - v)
    if model.model_type == "Input":
        if state != "enabled_high":
            raise iv.IVError(f"model {model.name} has no composite for state {state}")
        return total
    driver = {"enabled_low": model.pulldown, "enabled_high": model.pullup, "three_stated": None}
    if state not in driver:
        raise iv.IVError(f"no composite for state {state}")
    if state != "three_stated" and driver[state] is None:
        raise iv.IVError(f"model {model.name} lacks the driver table of state {state}")
    if state == "enabled_low":
        total = total + at(model.pulldown, v)
    elif state == "enabled_high":
        total = total + at(model.pullup, vcc - v)
    return total


def column_of(model, corner_name):
    if model.corners is None:
        raise iv.IVError(f"model {model.name} names no corners")
    found = [name for name in COLUMNS if getattr(model.corners, name) == corner_name]
    if not found:
        raise iv.IVError(f"model {model.name} has no column of corner {corner_name}")
    return found[0]


def model_named(data, path, model_name):
    model = next((each for each in data.models if each.name == model_name), None)
    if model is None:
        raise iv.IVError(f"{path} holds no model {model_name}")
    return model


def readback_ratio(path, model_name, column, states, data=None):
    """Worst r of the file's summed tables against one corner's own dense sweeps.

    data is the file already read back, where the caller has it.
    """
    model = model_named(data or ibis.read(path), path, model_name)
    name = column_of(model, column.corner)
    vcc = getattr(model.voltage_range, name)
    if abs(vcc - column.vcc) > 1e-9:
        raise iv.IVError(f"{path}: {name} column has Vcc {vcc}, corner {column.corner} has {column.vcc}")
    inside = (column.v >= -vcc - 1e-9) & (column.v <= 2 * vcc + 1e-9)
    sweeps = {"enabled_low": column.i_low, "enabled_high": column.i_high, "three_stated": column.i_three}
    worst = (0.0, None)
    for state in states:
        total = summed_tables(model, name, vcc, column.v[inside], state)
        ratio, index = iv.error_ratio(total, sweeps[state][inside])
        if ratio >= worst[0]:
            worst = (ratio, (state, float(column.v[inside][index])))
    return worst


# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------

def findings(summary):
    """Corners whose sweeps break the method's own limits, one line each."""
    found = []
    limits = (("split_difference_a", SPLIT_LIMIT_A,
               "three-stated pad currents with and without the input buffer differ"),
              ("three_stated_displacement_a", DISPLACEMENT_LIMIT_A, "three-stated ramp displacement current"),
              ("enabled_displacement_a", DISPLACEMENT_LIMIT_A, "enabled ramp displacement current"))
    for name, corner in sorted(summary["corners"].items()):
        for configuration, figures in corner["configurations"].items():
            for key, limit, what in limits:
                if not figures[key] < limit:
                    found.append(f"{name} {configuration}: {what} by {figures[key] * 1e6:.2f} uA, "
                                 f"limit {limit * 1e6:g} uA")
    return found


def largest(report, configuration, prefix):
    values = [abs(value) for key, ramp in report["ramps"].items() if ramp["configuration"] == configuration
              and ramp["state"].startswith(prefix) for value in ramp["displacement_a"].values()]
    if not values:
        raise iv.IVError(f"no pause of a {configuration} {prefix} sweep was recorded")
    return max(values)


def timing_figures(model, setting, columns, reports, config):
    """[Ramp] by column and, for each waveform table, its rows and its r against the build's own waveforms."""
    if model.ramp is None:
        return {}
    ramp = model.ramp
    found = {"ramp": {column: {"rising_v_per_ns": getattr(ramp.rising_dv, column) / getattr(ramp.rising_dt, column)
                               * 1e-9,
                               "falling_v_per_ns": getattr(ramp.falling_dv, column) / getattr(ramp.falling_dt, column)
                               * 1e-9} for column in COLUMNS},
             "waveforms": {}}
    for edge in vt.EDGES:
        for waveform, fixture in zip(getattr(model, edge), vt.FIXTURES):
            name = vt.Run(setting.configuration, edge, fixture).name
            worst = max(vt.error_ratio((waveform.time, getattr(waveform, column)),
                                       reports[getattr(model.corners, column)]["waveforms"][name])[0]
                        for column in COLUMNS)
            found["waveforms"][f"{edge}.{fixture}"] = {"rows": len(waveform.time), "readback_r": worst,
                                                       "window_s": float(waveform.time[-1])}
    return found


def corner_summary(columns, report):
    figures = {}
    for configuration, column in columns.items():
        figures[configuration] = {
            "split_difference_a": column.split_difference,
            "three_stated_displacement_a": largest(report, configuration, "three_stated"),
            "enabled_displacement_a": largest(report, configuration, "enabled"),
            **dict(zip(("pullup_ohm_at_0v", "pullup_ohm_at_half"), iv.pullup_resistance(column))),
            "cpu_s": sum(ramp["cpu_s"] for ramp in report["ramps"].values() if ramp["configuration"] == configuration),
        }
    return {
        "configurations": figures, "trip": report["trip"], "c_comp_f": report["c_comp_f"], "library": report["library"],
        "vt": report.get("vt"),
        "temperature_c": report["temperature_c"], "cpu_s": report.get("cpu_s"),
        "ramps": {key: {name: ramp[name] for name in ("points", "cpu_s")} for key, ramp in report["ramps"].items()},
    }


def configured():
    config = pad.pad_config()
    config["ibis"] = ibis_config()
    if config["ibis"].get("ranked_by") not in config["configuration"]:
        raise KeyError(f"{IBIS_CONFIG.name}: ranked_by must name a configuration of the pad")
    known = {corner.name for corner in pad.corners(release=True)}
    named = {name for entry in config["ibis"]["file"] for name in [entry["typical"], *entry["others"]]}
    if named - known:
        raise KeyError(f"{', '.join(sorted(named - known))} of {IBIS_CONFIG.name} are not corners of "
                       f"{pad.LIMITS.name} or {pad.RELEASE_LIMITS.name}")
    return config


def written_files(build_folder="build", release=False, subtraction="full", candidates=True):
    """Paths of the files that a build of these corners writes, and of their candidates files."""
    config = configured()
    folder = Path(build_folder) / "ibis" / SUBFOLDERS[subtraction]
    excluded = exclusions(config)
    found = []
    for entry in files_of(config, pad.corners(release)):
        found.append(folder / entry["name"])
        if candidates and split_models(config, entry, excluded)[1]:
            found.append(folder / CANDIDATES / entry["name"])
    return found


def load(build_folder, release):
    """(config, file entries, columns[configuration][corner], session reports by corner)"""
    config = configured()
    chosen = pad.corners(release)
    entries = files_of(config, chosen)
    wanted = {name for entry in entries for name in [entry["typical"], *entry["others"]]}

    columns, reports = {configuration: {} for configuration in config["configuration"]}, {}
    for corner in chosen:
        if corner.name in wanted:
            by_configuration, reports[corner.name] = load_corner(build_folder, corner, config)
            for configuration, column in by_configuration.items():
                columns[configuration][corner.name] = column
    return config, entries, columns, reports


def build(build_folder="build", release=False):
    build_folder = Path(build_folder)
    config, entries, columns, reports = load(build_folder, release)

    folder = build_folder / "ibis"
    folder.mkdir(parents=True, exist_ok=True)
    summary = {"release": release, "files": [], "corners": {}, "models": [setting.name for setting in config["models"]]}
    excluded = exclusions(config)
    done = [made for entry in entries for made in write_entry(entry, columns, reports, config, folder, "full", excluded)]
    for path, settings, (order, own_orders, reductions) in done:
        figures, data = {}, ibis.read(path)
        for setting in settings:
            states = MODEL_STATES[setting.tables]
            readback = {name: readback_ratio(path, setting.name, columns[setting.configuration][name], states, data)
                        for name in order}
            reduction = reductions[setting.name]
            figures[setting.name] = {
                "rows": {"v_axis": len(reduction.v_axis), "vcc_axis": len(reduction.vcc_axis)},
                "reduction_r": reduction.r, "reduction_worst": list(reduction.worst),
                "readback_r": {name: value[0] for name, value in readback.items()},
                "readback_worst": {name: value[1] for name, value in readback.items()},
                **timing_figures(model_named(data, path, setting.name), setting, columns, reports, config),
            }
        summary["files"].append({
            "file": path.relative_to(folder).as_posix(),
            "columns": dict(zip(COLUMNS, order)),
            "ranked_by": config["ibis"]["ranked_by"],
            "strength_a": {configuration: {name: iv.strength(columns[configuration][name]) for name in order}
                           for configuration in config["configuration"]},
            "own_order": {configuration: dict(zip(COLUMNS, names)) for configuration, names in own_orders.items()},
            "order_differs": sorted(configuration for configuration, names in own_orders.items() if names != order),
            "models": figures,
        })
    for name, report in reports.items():
        summary["corners"][name] = corner_summary({configuration: columns[configuration][name]
                                                   for configuration in config["configuration"]}, report)
    reports_folder = build_folder / "reports"
    reports_folder.mkdir(parents=True, exist_ok=True)
    (reports_folder / "iv.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary, columns


# ----------------------------------------------------------------------
# s2ibis hybrid
# ----------------------------------------------------------------------

# Each driver table with the enabled sweep that its composite reproduces
HYBRID_TABLES = (("pulldown", "enabled_low"), ("pullup", "enabled_high"))


def build_hybrid(build_folder="build", release=False):
    """Hybrid files from the stored sweeps, and their departure from full subtraction."""
    build_folder = Path(build_folder)
    config, entries, columns, reports = load(build_folder, release)
    folder = build_folder / "ibis" / SUBFOLDERS["s2ibis"]
    folder.mkdir(parents=True, exist_ok=True)
    drivers = [setting for setting in config["models"] if setting.tables == "driver"]

    hybrid, departures = {}, {}
    for setting in drivers:
        for name, column in columns[setting.configuration].items():
            made = hybrid.setdefault(setting.configuration, {})[name] = s2ibis.hybrid_column(column)
            found = s2ibis.departure(column, made)
            for table, (difference, voltage) in found.items():
                departures.setdefault(setting.configuration, {}).setdefault(table, {})[name] = {
                    "difference_a": difference, "voltage_v": voltage, "readback": None}

    # A corner in two files is judged in both, and the worse stands.
    files, excluded = [], exclusions(config)
    done = [made for entry in entries for made in write_entry(entry, columns, reports, config, folder, "s2ibis",
                                                              excluded)]
    for path, settings, (order, _, _) in done:
        data = ibis.read(path)
        files.append({"file": path.relative_to(folder).as_posix(), "columns": dict(zip(COLUMNS, order))})
        for setting in (setting for setting in settings if setting.tables == "driver"):
            for name in order:
                for table, state in HYBRID_TABLES:
                    ratio, (_, voltage) = readback_ratio(path, setting.name, columns[setting.configuration][name],
                                                         (state,), data)
                    figure = departures[setting.configuration][table][name]
                    if figure["readback"] is None or ratio > figure["readback"]["r"]:
                        figure["readback"] = {"r": ratio, "voltage_v": voltage,
                                              "file": path.relative_to(folder).as_posix(),
                                              "model": setting.name, "state": state}
    summary = {"release": release, "steps": s2ibis.STEPS, "files": files, "departures": departures}
    reports_folder = build_folder / "reports"
    reports_folder.mkdir(parents=True, exist_ok=True)
    (reports_folder / "s2ibis.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary, columns, hybrid
