# ----------------------------------------------------------------------
# writer.py    IBIS 5.0 writer for the pad models
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from .model import DRIVER_TYPES, ENABLES, IV_TABLES, MAX_IV_ROWS, MAX_VT_ROWS, MODEL_TYPES, RECEIVER_TYPES

IBIS_VERSION = "5.0"
MAX_LINE     = 120
COMMENT      = "|"
PIN          = "PAD"
SIGNIFICANT  = 7
COLUMN       = 14
KEYWORD      = 20

SUFFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G", 12: "T"}

CORNER_PREFIX = "Corners of "
CORNER_NOTE   = CORNER_PREFIX + "{name}: typ {corners.typ}, min {corners.min}, max {corners.max}"


# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

def format_number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value}")
    if value == 0:
        return "0"

    # Round once in scientific notation, then move the point to an
    # engineering exponent, so that 999.99996m becomes 1 and not 1000m.
    scientific = f"{value:.{SIGNIFICANT - 1}e}"
    mantissa, exponent = scientific.split("e")
    exponent = int(exponent)
    group = 3 * (exponent // 3)
    if group not in SUFFIXES:
        return scientific
    shift = exponent - group
    digits = mantissa.lstrip("-").replace(".", "")
    whole, fraction = digits[:shift + 1], digits[shift + 1:].rstrip("0")
    sign = "-" if value < 0 else ""
    return sign + whole + ("." + fraction if fraction else "") + SUFFIXES[group]


def format_current(value):
    return format_number(value)


def columns(label, values, formatter=format_number, width=COLUMN):
    return label.ljust(width) + "".join(formatter(value).rjust(COLUMN) for value in values)


def heading(label, names=("typ", "min", "max"), width=COLUMN):
    return f"{COMMENT} {label}".ljust(COLUMN) + "".join(name.rjust(width) for name in names)


def spread(triple):
    return [triple.typ, triple.min, triple.max]


def keyword(name, value=""):
    return f"[{name}]".ljust(KEYWORD - 1) + " " + value if value else f"[{name}]"


# ----------------------------------------------------------------------
# Text checks
# ----------------------------------------------------------------------

def word(text, what):
    if not text or len(text.split()) != 1 or COMMENT in text:
        raise ValueError(f"{what} {text!r} must be one word without {COMMENT}")
    return text


def text_line(text, what):
    if not text or text != text.strip() or text.startswith("[") or COMMENT in text:
        raise ValueError(f"{what} line {text!r} cannot be written")
    return text


# ----------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------

def header(ibis):
    lines = [
        keyword("IBIS Ver", IBIS_VERSION),
        keyword("File Name", ibis.file_name),
        keyword("File Rev", word(ibis.file_rev, "[File Rev]")),
    ]
    if ibis.source:
        source = [text_line(line, "[Source]") for line in ibis.source.splitlines()]
        lines += [keyword("Source", source[0]), *source[1:]]

    # Corner names go into [Notes] in a form the reader takes back out,
    # so a free note may not start the same way.
    notes = [text_line(line, "[Notes]") for line in ibis.notes]
    if any(line.startswith(CORNER_PREFIX) for line in notes):
        raise ValueError(f"a [Notes] line may not start with {CORNER_PREFIX!r}")
    for model in ibis.models:
        if model.corners is not None:
            for name in spread(model.corners):
                word(name, "corner")
            notes.append(CORNER_NOTE.format(name=model.name, corners=model.corners))
    if notes:
        lines += [keyword("Notes"), *notes]
    return lines + [""]


def component(ibis):
    lines = [
        keyword("Component", word(ibis.component, "[Component]")),
        keyword("Manufacturer", text_line(ibis.manufacturer, "[Manufacturer]")),
        "",
        keyword("Package"),
        heading("variable"),
        *[columns(name, [0, 0, 0]) for name in ("R_pkg", "L_pkg", "C_pkg")],
        "",
        keyword("Pin", f"{'signal_name':<{KEYWORD}}model_name"),
        f"{PIN:<{KEYWORD}}{PIN:<{KEYWORD}}{word(ibis.selector, '[Model Selector]')}",
        "",
        keyword("Model Selector", ibis.selector),
    ]
    for model in ibis.models:
        description = text_line(model.description or model.model_type, "description")
        lines.append(f"{word(model.name, '[Model]'):<{KEYWORD - 1}} {description}")
    return lines + [""]


def checked_rows(name, title, axis, values, limit):
    """The row count of a table whose columns hold values, refused past limit rows or at a value not finite."""
    size = len(axis)
    if not 0 < size <= limit or any(len(column) != size for column in values):
        raise ValueError(f"[{title}] of {name} has {size} rows, columns of {[len(c) for c in values]}")
    if not all(np.all(np.isfinite(column)) for column in (axis, *values)):
        raise ValueError(f"[{title}] of {name} holds a value that is not finite")
    return size


def table(name, title, data):
    values = (data.typ, data.min, data.max)
    size = checked_rows(name, title, data.voltage, values, MAX_IV_ROWS)
    if np.any(np.diff(data.voltage) <= 0):
        raise ValueError(f"[{title}] of {name} has a voltage column that does not increase")

    lines = [keyword(title), heading("Voltage", ["I(typ)", "I(min)", "I(max)"])]
    for row in range(size):
        currents = [column[row] for column in values]
        lines.append(columns(format_number(data.voltage[row]), currents, format_current))
    return lines + [""]


def receiver_lines(model):
    kind, name = model.model_type, model.name
    if kind == "Input" and model.enable:
        raise ValueError(f"Input model {name} cannot have an Enable")
    if kind == "Input" and (model.pulldown is not None or model.pullup is not None):
        raise ValueError(f"Input model {name} cannot have [Pulldown] or [Pullup]")

    given = model.vinl is not None or model.vinh is not None
    if given and kind in DRIVER_TYPES:
        raise ValueError(f"{kind} model {name} cannot have Vinl or Vinh")
    if not given and kind not in RECEIVER_TYPES:
        return [], []
    if model.vinl is None or model.vinh is None:
        raise ValueError(f"{kind} model {name} needs both Vinl and Vinh")

    # Compare the thresholds as they will be printed, so that two values
    # closer than the printed digits cannot reach the file equal.
    for column in ("typ", "min", "max"):
        low, high = (float(f"{getattr(triple, column):.{SIGNIFICANT - 1}e}") for triple in (model.vinl, model.vinh))
        if not low < high:
            raise ValueError(f"Vinl {low} of {name} is not below Vinh {high} in the {column} column")

    subparameters = [
        f"Vinl = {format_number(model.vinl.typ)}V",
        f"Vinh = {format_number(model.vinh.typ)}V",
    ]
    spec = [
        keyword("Model Spec"),
        heading("variable"),
        columns("Vinh", spread(model.vinh)),
        columns("Vinl", spread(model.vinl)),
        "",
    ]
    return subparameters, spec


def model_lines(model):
    if model.model_type not in MODEL_TYPES:
        raise ValueError(f"Model_type {model.model_type!r} of {model.name} is not one of {MODEL_TYPES}")
    if model.enable and model.enable not in ENABLES:
        raise ValueError(f"Enable {model.enable!r} of {model.name} is not one of {ENABLES}")
    subparameters, spec = receiver_lines(model)
    lines = [
        keyword("Model", model.name),
        f"{'Model_type':<{KEYWORD}}{model.model_type}",
        *([f"{'Enable':<{KEYWORD}}{model.enable}"] if model.enable else []),
        *subparameters,
        heading("variable"),
        columns("C_comp", spread(model.c_comp)),
        "",
        columns("[Temperature Range]", spread(model.temperature_range), width=KEYWORD),
        columns("[Voltage Range]", spread(model.voltage_range), width=KEYWORD),
        "",
        *spec,
    ]
    for title, attribute in IV_TABLES:
        if getattr(model, attribute) is not None:
            lines += table(model.name, title, getattr(model, attribute))
    return lines


# ----------------------------------------------------------------------
# Timing tables
# ----------------------------------------------------------------------

RAMP_COLUMN = 28    # fits a dv/dt pair even in scientific notation


def printed(value):
    return float(f"{value:.{SIGNIFICANT - 1}e}")


def finite(values):
    return all(math.isfinite(value) for value in np.ravel(values))


def ramp_lines(model):
    name, ramp = model.name, model.ramp
    slopes = (("dV/dt_r", ramp.rising_dv, ramp.rising_dt), ("dV/dt_f", ramp.falling_dv, ramp.falling_dt))
    for label, dv, dt in slopes:
        if not finite(spread(dv) + spread(dt)):
            raise ValueError(f"[Ramp] of {name} holds a {label} value that is not finite")
        if not min(spread(dt)) > 0:
            raise ValueError(f"[Ramp] of {name} has a {label} time that is not positive")
    if not (math.isfinite(ramp.r_load) and ramp.r_load > 0):
        raise ValueError(f"[Ramp] of {name} has R_load {ramp.r_load}, which is not a positive resistance")

    lines = [keyword("Ramp"), heading("variable", width=RAMP_COLUMN)]
    for label, dv, dt in slopes:
        pairs = [f"{format_number(rise)}/{format_number(time)}" for rise, time in zip(spread(dv), spread(dt))]
        lines.append(label.ljust(COLUMN) + "".join(pair.rjust(RAMP_COLUMN) for pair in pairs))
    lines.append(f"R_load = {format_number(ramp.r_load)}")
    return lines + [""]


def waveform_lines(name, title, waveform):
    values = (waveform.typ, waveform.min, waveform.max)
    size = checked_rows(name, title, waveform.time, values, MAX_VT_ROWS)
    if not finite([waveform.r_fixture, *spread(waveform.v_fixture)]):
        raise ValueError(f"[{title}] of {name} holds a value that is not finite")
    if not waveform.r_fixture > 0:
        raise ValueError(f"[{title}] of {name} has R_fixture {waveform.r_fixture}, which is not positive")

    # Times are compared as they will be printed, so that two steps closer
    # than the printed digits cannot reach the file equal.
    times = [printed(time) for time in waveform.time]
    if times[0] < 0:
        raise ValueError(f"[{title}] of {name} starts at {times[0]} s, before 0")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"[{title}] of {name} has a time column that does not increase")

    lines = [
        keyword(title),
        f"R_fixture = {format_number(waveform.r_fixture)}",
        f"V_fixture = {format_number(waveform.v_fixture.typ)}",
        f"V_fixture_min = {format_number(waveform.v_fixture.min)}",
        f"V_fixture_max = {format_number(waveform.v_fixture.max)}",
        heading("time", ["V(typ)", "V(min)", "V(max)"]),
    ]
    for row in range(size):
        lines.append(columns(format_number(waveform.time[row]), [column[row] for column in values]))
    return lines + [""]


def timing_lines(model):
    if model.model_type == "Input":
        given = [title for title, present in (("Ramp", model.ramp is not None),
                                              ("Rising Waveform", model.rising),
                                              ("Falling Waveform", model.falling)) if present]
        if given:
            raise ValueError(f"Input model {model.name} cannot have [{given[0]}]")

    lines = ramp_lines(model) if model.ramp is not None else []
    for title, waveforms in (("Rising Waveform", model.rising), ("Falling Waveform", model.falling)):
        for waveform in waveforms:
            lines += waveform_lines(model.name, title, waveform)
    return lines


# ----------------------------------------------------------------------
# File
# ----------------------------------------------------------------------

def write(ibis, path):
    path = Path(path)
    name = ibis.file_name
    if name != path.name or name != name.lower() or not name.endswith(".ibs"):
        raise ValueError(f"[File Name] {name!r} must be the lower-case .ibs name of {path}")

    lines = header(ibis) + component(ibis)
    for model in ibis.models:
        lines += model_lines(model) + timing_lines(model)
    lines.append(keyword("End"))

    for number, line in enumerate(lines, 1):
        if len(line) > MAX_LINE:
            raise ValueError(f"line {number} of {name} is longer than {MAX_LINE} characters")
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
