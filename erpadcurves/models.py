# ----------------------------------------------------------------------
# models.py    IBIS files of the pad from the corner sweeps
# ----------------------------------------------------------------------

import json
import tomllib
from pathlib import Path

from . import __version__, ibis, iv, sweep

ROOT = Path(__file__).resolve().parent.parent
IBIS_CONFIG = ROOT / "config" / "ibis.toml"
SPLIT_LIMIT_A = 10e-6
DISPLACEMENT_LIMIT_A = 10e-6


def ibis_config(path=None):
    return tomllib.loads(Path(path or IBIS_CONFIG).read_text())


def run_folder(build, configuration, corner_name):
    return Path(build) / "runs" / configuration / corner_name


REPORT_KEYS = ("c_comp_f", "displacement_a", "library", "process", "temperature_c", "ngspice")


def load_column(build, configuration, corner):
    folder = run_folder(build, configuration, corner.name)
    if not (folder / "sweeps.npz").is_file():
        raise FileNotFoundError(f"{folder}/sweeps.npz is missing: run the sweeps first")
    report = json.loads((folder / "report.json").read_text())
    missing = [key for key in REPORT_KEYS if key not in report]
    if missing:
        raise KeyError(f"{folder}/report.json lacks {', '.join(missing)}")
    column = iv.split_corner(corner.name, corner.vddio, corner.temperature, sweep.load_sweeps(folder, iv.STATES))
    return column, report


# ----------------------------------------------------------------------
# One file
# ----------------------------------------------------------------------

def iv_table(columns, values, key, axis):
    typ, low, high = (values[column.corner][key] for column in columns)
    return ibis.IVTable(axis, typ, low, high)


def model_of(configuration, config, columns, reports, reduction):
    values = {column.corner: iv.table_values(column, reduction) for column in columns}
    setting = config["configuration"][configuration]
    triple = lambda pick: ibis.Triple(*(pick(column) for column in columns))
    return ibis.Model(
        name=setting["model"],
        model_type=setting["model_type"],
        c_comp=triple(lambda column: reports[column.corner]["c_comp_f"]),
        voltage_range=triple(lambda column: column.vcc),
        temperature_range=triple(lambda column: column.temperature),
        pulldown=iv_table(columns, values, "pulldown", reduction.v_axis),
        pullup=iv_table(columns, values, "pullup", reduction.vcc_axis),
        gnd_clamp=iv_table(columns, values, "gnd_clamp", reduction.v_axis),
        power_clamp=iv_table(columns, values, "power_clamp", reduction.vcc_axis),
        corners=ibis.Triple(*(column.corner for column in columns)),
        description=setting.get("description", ""),
        enable=setting.get("enable", ""),
    )


def file_notes(columns, reports):
    notes = [
        "Die only, no package. Currents are positive into the pad.",
        "Every value comes from ngspice runs of the kit netlist by erpadcurves.",
        "The pull-down and pull-up tables are the enabled sweeps less both clamps, over the whole range.",
    ]
    for column in columns:
        report = reports[column.corner]
        notes.append(f"{column.corner}: {report['ngspice']}, {Path(report['library'].split(' section ')[0]).name} "
                     f"section {report['process']}, {report['temperature_c']:g} C")
    return notes


def write_file(entry, configuration, columns_by_name, reports, config, folder):
    typical = columns_by_name[entry["typical"]]
    others = [columns_by_name[name] for name in entry["others"]]
    columns = iv.order_columns([typical, *others], typical.corner)
    reduction = iv.reduce(list(columns))
    model = model_of(configuration, config, columns, reports, reduction)
    data = ibis.IbisFile(
        file_name=entry["name"], file_rev=__version__, source="erpadcurves " + __version__,
        notes=file_notes(columns, reports), component=config["ibis"]["component"],
        manufacturer=config["ibis"]["manufacturer"], selector=config["ibis"]["selector"], models=[model],
    )
    path = Path(folder) / entry["name"]
    ibis.write(data, path)
    return path, columns, reduction


# ----------------------------------------------------------------------
# Read back
# ----------------------------------------------------------------------

COLUMNS = ("typ", "min", "max")


def summed_tables(model, column_name, vcc, v, state):
    """Sum of the written tables of one column at pad voltages v, for one state."""
    def at(table, voltage):
        return iv.interpolate(table.voltage, getattr(table, column_name), voltage)

    total = at(model.gnd_clamp, v) + at(model.power_clamp, vcc - v)
    if state == "enabled_low":
        total = total + at(model.pulldown, v)
    elif state == "enabled_high":
        total = total + at(model.pullup, vcc - v)
    elif state != "three_stated":
        raise iv.IVError(f"no composite for state {state}")
    return total


def column_of(model, corner_name):
    if model.corners is None:
        raise iv.IVError(f"model {model.name} names no corners")
    found = [name for name in COLUMNS if getattr(model.corners, name) == corner_name]
    if not found:
        raise iv.IVError(f"model {model.name} has no column of corner {corner_name}")
    return found[0]


def readback_ratio(path, model_name, column):
    """Worst r of the file's summed tables against one corner's own dense sweeps."""
    data = ibis.read(path)
    model = next((each for each in data.models if each.name == model_name), None)
    if model is None:
        raise iv.IVError(f"{path} holds no model {model_name}")
    name = column_of(model, column.corner)
    vcc = getattr(model.voltage_range, name)
    if abs(vcc - column.vcc) > 1e-9:
        raise iv.IVError(f"{path}: {name} column has Vcc {vcc}, corner {column.corner} has {column.vcc}")
    inside = (column.v >= -vcc - 1e-9) & (column.v <= 2 * vcc + 1e-9)
    worst = (0.0, None)
    for state, sweep_values in (("enabled_low", column.i_low), ("enabled_high", column.i_high),
                                ("three_stated", column.i_three)):
        total = summed_tables(model, name, vcc, column.v[inside], state)
        ratio, index = iv.error_ratio(total, sweep_values[inside])
        if ratio >= worst[0]:
            worst = (ratio, (state, float(column.v[inside][index])))
    return worst


# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------

def findings(summary):
    """Corners whose sweeps break the method's own limits, one line each."""
    found = []
    limits = (("split_difference_a", SPLIT_LIMIT_A, "three-stated pad currents with and without the input buffer differ"),
              ("three_stated_displacement_a", DISPLACEMENT_LIMIT_A, "three-stated ramp displacement current"),
              ("enabled_displacement_a", DISPLACEMENT_LIMIT_A, "enabled ramp displacement current"))
    for name, corner in sorted(summary["corners"].items()):
        for key, limit, what in limits:
            if not corner[key] < limit:
                found.append(f"{name}: {what} by {corner[key] * 1e6:.2f} uA, limit {limit * 1e6:g} uA")
    return found


def largest(displacement, prefix):
    values = [abs(value) for state, held in displacement.items() if state.startswith(prefix) for value in held.values()]
    if not values:
        raise iv.IVError(f"no pause of a {prefix} sweep was recorded")
    return max(values)


def build(build_folder="build", configuration="strong"):
    build_folder = Path(build_folder)
    config = sweep.pad_config()
    config["ibis"] = ibis_config()
    wanted = {name for entry in config["ibis"]["file"] for name in [entry["typical"], *entry["others"]]}
    unknown = wanted - {corner.name for corner in sweep.corners()}
    if unknown:
        raise KeyError(f"{', '.join(sorted(unknown))} of the IBIS files are not corners of {sweep.LIMITS}")
    columns, reports = {}, {}
    for corner in sweep.corners():
        if corner.name in wanted:
            columns[corner.name], reports[corner.name] = load_column(build_folder, configuration, corner)

    folder = build_folder / "ibis"
    folder.mkdir(parents=True, exist_ok=True)
    summary = {"configuration": configuration, "files": [], "corners": {}}
    for entry in config["ibis"]["file"]:
        path, ordered, reduction = write_file(entry, configuration, columns, reports, config, folder)
        model_name = config["configuration"][configuration]["model"]
        readback = {column.corner: readback_ratio(path, model_name, column) for column in ordered}
        summary["files"].append({
            "file": path.name,
            "columns": {name: column.corner for name, column in zip(COLUMNS, ordered)},
            "strength_a": {column.corner: iv.strength(column) for column in ordered},
            "rows": {"v_axis": len(reduction.v_axis), "vcc_axis": len(reduction.vcc_axis)},
            "reduction_r": reduction.r, "reduction_worst": list(reduction.worst),
            "readback_r": {name: value[0] for name, value in readback.items()},
            "readback_worst": {name: value[1] for name, value in readback.items()},
        })
    for name, column in columns.items():
        report = reports[name]
        summary["corners"][name] = {
            "split_difference_a": column.split_difference,
            "three_stated_displacement_a": largest(report["displacement_a"], "three_stated"),
            "enabled_displacement_a": largest(report["displacement_a"], "enabled"),
            "c_comp_f": report["c_comp_f"],
            "library": report["library"],
            "temperature_c": report["temperature_c"],
        }
    reports_folder = build_folder / "reports"
    reports_folder.mkdir(parents=True, exist_ok=True)
    (reports_folder / f"iv_{configuration}.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary, columns
