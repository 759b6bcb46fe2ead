# ----------------------------------------------------------------------
# playback.py    IBIS models as ngspice subcircuits, line playback
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np

from .. import ibis, ngspice, sweep
from . import solver

COLUMNS  = solver.COLUMNS
EDGES    = solver.EDGES
RECEIVER = "gpiov2_in_pullup"
FOLDER   = Path("build/playback")

# Largest transient step. 5 ps and 1 ps put the far-end 20, 50 and 80 %
# crossings of the strong rising edge on L1 within 0.03 ps of each other.
MAX_STEP = 5e-12

# Pairs per line of a written table
PAIRS = 4

NUMBER = "{:.12g}"


class PlaybackError(ValueError):
    pass


def number(value):
    return NUMBER.format(float(value))


def positive_time(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (np.isfinite(value) and value > 0):
        raise PlaybackError(f"{what} must be a positive time in s, not {value!r}")


# ----------------------------------------------------------------------
# Models of a file
# ----------------------------------------------------------------------

def check_column(column):
    if column not in COLUMNS:
        raise PlaybackError(f"unknown column {column}: give typ, min or max")


def find_model(models, name, path):
    for model in models:
        if model.name == name:
            return model
    raise PlaybackError(f"{path} holds no model {name}; its models are {', '.join(m.name for m in models)}")


def read_models(path, driver, receiver):
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"{path}: no such IBIS file")
    models = ibis.read(path).models
    found = find_model(models, driver, path), find_model(models, receiver, path)
    if not found[0].rising or not found[0].falling:
        raise PlaybackError(f"{driver} in {path} has no rising and falling waveforms, so it cannot drive")
    if found[1].model_type not in ibis.RECEIVER_TYPES:
        raise PlaybackError(f"receiver {receiver} in {path} is {found[1].model_type}, give an Input or I/O model")
    return found


def subckt_names(driver, receiver, column):
    """Subcircuit names of the driver's two edges and of the receiver."""
    return {"rising":   f"{driver}_{column}_rising",
            "falling":  f"{driver}_{column}_falling",
            "receiver": f"{receiver}_{column}"}


def corner_of(model, column):
    return getattr(model.corners, column) if model.corners else "not named in the file"


# ----------------------------------------------------------------------
# Subcircuit text
# ----------------------------------------------------------------------

def rows(pairs, separator):
    """Continuation lines of (x, y) pairs."""
    lines = []
    for start in range(0, len(pairs), PAIRS):
        chunk = pairs[start:start + PAIRS]
        lines.append("+ " + separator.join(f"{number(x)}{separator}{number(y)}" for x, y in chunk))
    return lines


def table_source(name, table, argument, factor=""):
    """B source of one I-V table, positive current from the pad into the buffer."""
    voltage, current = table
    lines = [f"B{name} pad 0 I = {factor}pwl({argument},"]
    body = rows(list(zip(voltage, current)), ", ")
    body[:-1] = [line + "," for line in body[:-1]]
    body[-1] += ")"
    return lines + body


def clamp_sources(tables):
    lines = []
    if tables.gnd_clamp is not None:
        lines += table_source("gnd_clamp", tables.gnd_clamp, "v(pad)")
    if tables.power_clamp is not None:
        lines += table_source("power_clamp", tables.power_clamp, f"{number(tables.vcc)} - v(pad)")
    return lines


def driver_subckt(model, column, edge, name):
    try:
        tables = solver.tables(model, column)
        found = solver.switching(model, column, edge)
    except solver.LineError as error:
        raise PlaybackError(str(error)) from None

    lines = [f".subckt {name} pad delay=0", "", "* Ku and Kd"]
    for node, values in (("ku", found.ku), ("kd", found.kd)):
        lines += [f"V{node} {node} 0 PWL("] + rows(list(zip(found.time, values)), " ") + ["+ ) td={delay}"]
    lines += ["", "* Driver tables"]
    lines += table_source("pullup", tables.pullup, f"{number(tables.vcc)} - v(pad)", "v(ku) * ")
    lines += table_source("pulldown", tables.pulldown, "v(pad)", "v(kd) * ")
    lines += ["", "* Clamps and pad capacitance"]
    lines += clamp_sources(tables)
    lines += [f"Ccomp pad 0 {number(tables.c_comp)}", f".ends {name}"]
    return lines


def receiver_subckt(model, column, name):
    tables = solver.tables(model, column)
    if tables.gnd_clamp is None and tables.power_clamp is None:
        raise PlaybackError(f"receiver {model.name} has neither [GND Clamp] nor [POWER Clamp]")
    return [f".subckt {name} pad", ""] + clamp_sources(tables) + \
        [f"Ccomp pad 0 {number(tables.c_comp)}", f".ends {name}"]


def library_text(path, driver, receiver, column):
    names = subckt_names(driver.name, receiver.name, column)
    vcc = getattr(driver.voltage_range, column)
    rule = "* " + "-" * 70
    lines = [
        rule,
        f"* {driver.name}_{column}.lib    ngspice playback of {driver.name}, {column} column",
        rule,
        "",
        "* Generated by python3 -m erpadcurves playback. Edits are lost when it runs again.",
        f"* Source file  {path}",
        f"* Driver       {driver.name} ({driver.model_type}), corner {corner_of(driver, column)}, "
        f"Vcc {number(vcc)} V",
        f"* Receiver     {receiver.name} ({receiver.model_type}), corner {corner_of(receiver, column)}, "
        f"Vcc {number(getattr(receiver.voltage_range, column))} V",
        "*",
        "* Currents are positive into the pad. Each edge's time zero is the 50 % point",
        "* of OUT and the delay parameter moves it later. Ku and Kd hold their first",
        "* and last values outside their tables. Beyond its end points a B-source pwl()",
        "* continues its first and last segments in a straight line (ngspice manual,",
        "* section 5.1.4), and the tables span -Vcc to 2 Vcc.",
        "",
    ]
    for edge in EDGES:
        lines += [rule, f"* {edge.capitalize()} edge", rule, ""]
        lines += driver_subckt(driver, column, edge, names[edge]) + [""]
    lines += [rule, "* Receiver", rule, ""]
    lines += receiver_subckt(receiver, column, names["receiver"])
    return "\n".join(lines) + "\n"


def write_library(ibs_path, driver, receiver, column, out):
    text = library_text(ibs_path, driver, receiver, column)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{driver.name}_{column}.lib"
    path.write_text(text)
    return path, subckt_names(driver.name, receiver.name, column)


def write(ibs_path, model, column, receiver=RECEIVER, out=FOLDER):
    """Write MODEL_COLUMN.lib with the driver's two edges and the receiver. Returns its path and names."""
    check_column(column)
    driver, listener = read_models(ibs_path, model, receiver)
    return write_library(ibs_path, driver, listener, column, out)


# ----------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------

def find_load(load, vcc):
    """(load, title) of a solver.Load or of a load named in config/line.toml, at the column's Vcc."""
    if isinstance(load, str):
        found = solver.loads(vcc)
        if load not in found:
            raise PlaybackError(f"{solver.LINE_CONFIG} holds no load {load}; its loads are {', '.join(found)}")
        return found[load], f"{load} ({found[load].label()})"
    if not isinstance(load, solver.Load):
        raise PlaybackError(f"give a load as a solver.Load or a name of {solver.LINE_CONFIG}, not {load!r}")
    return load, load.label()


def element(name, node, rest):
    """A deck line in the columns of the template."""
    return f"{name:<10}{node:<10}{rest}"


def load_lines(load):
    """(series line, far-end lines) of a load."""

    # A 0 V source joins the pad to the line. ngspice warns on a resistor of
    # 0 Ohm and puts 1e-12 Ohm in its place, a conductance of 1e12 S.
    if load.rs > 0:
        series = element("Rseries", "near", f"line_in {number(load.rs)}")
    else:
        series = element("Vseries", "near", "line_in dc 0")

    if load.far == "rt":
        ends = [element("Rterm", "far", f"term {number(load.rt)}"), element("Vterm", "term", f"0 dc {number(load.vt)}")]
    elif load.far == "c":
        ends = [element("Cload", "far", f"0 {number(load.c)}")]
    else:
        ends = ["* far end open"]
    return series, ends


# ----------------------------------------------------------------------
# Line playback
# ----------------------------------------------------------------------

def deck(library, names, edge, load, title, stop, max_step, receiver=True):
    series, ends = load_lines(load)
    return sweep.render(
        "line_playback.sp", driver=names[edge], load=title, library=Path(library).name, series=series,
        z0=number(load.z0), td=number(load.td),
        receiver=element("Xreceiver", "far", names["receiver"]) if receiver else "* no receiver",
        far_end="\n".join(ends), step=number(max_step), stop=number(stop), max_step=number(max_step),
    )


def run(ibs_path, model, column, edge, load, stop, folder, *, receiver=RECEIVER, max_step=MAX_STEP, usage=None):
    """(time, near, far) of the driver's edge on the load, time from the OUT 50 % point.

    The load is a solver.Load or a name of config/line.toml. receiver=None
    leaves the far end with the load alone, as a fixture.
    """
    check_column(column)
    if edge not in EDGES:
        raise PlaybackError(f"unknown edge {edge}: give rising or falling")
    positive_time(stop, "stop")
    positive_time(max_step, "max_step")
    driver, listener = read_models(ibs_path, model, receiver or RECEIVER)
    load, title = find_load(load, getattr(driver.voltage_range, column))

    folder = ngspice.prepare_folder(folder)
    library, names = write_library(ibs_path, driver, listener, column, folder)
    path = folder / "line_playback.sp"
    path.write_text(deck(library, names, edge, load, title, stop, max_step, receiver is not None))

    ngspice.run(path, folder, expect=["playback.raw"], usage=usage)
    raw = ngspice.read_raw(folder / "playback.raw")
    time = raw["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise PlaybackError(f"the run ends at {time[-1]:.4g} s, short of {stop:.4g} s: deck {path}")
    return time, raw["v(near)"], raw["v(far)"]
