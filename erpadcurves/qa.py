# ----------------------------------------------------------------------
# qa.py    Quality rules over the tables of an IBIS file
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace
from itertools import combinations
from pathlib import Path

import numpy as np

from . import ibis
from .iv import SHARES, TIE

RULES = ("monotonic", "monotonic_held", "monotonic_line", "current", "resistance", "range_low", "range_high", "order",
         "settled", "waveforms")

NOISE          = 10e-6     # A, largest fall of a composite
MAX_CURRENT    = 10.0      # A, largest current of a table
MIN_RESISTANCE = 0.1       # Ohm, least abs(dV/dI) of a segment
REACH          = 1e-3      # V, largest shortfall of a table end
SPAN           = (-1, 2)   # table span in multiples of Vcc
SETTLE_SHARE   = 0.02      # settled level, share of the fixture current
SETTLE_FLOOR   = 100e-6    # A, settled level, least fixture current

# Two extension rules whose currents at a missed bound differ by no more
# than the least current the rules resolve are taken to agree
AGREE = NOISE

# Extension of a table past its last row, where a composite needs it
EXTENSIONS = {"monotonic_held": "the last row held", "monotonic_line": "a line through the last two rows"}

# A figure this close to its bound, relative, is taken as equal to it.
# Decimal values of a file rarely land on the bound exactly in binary,
# and the bounds themselves pass.
ROUNDING = 1e-9

COLUMNS    = ("typ", "min", "max")
TABLES     = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
COMPOSITES = tuple(SHARES)
ORDER      = "pulldown_pullup"
KEYWORDS   = {attribute: title for title, attribute in ibis.IV_TABLES}

# V-t tables, by edge and fixture level
EDGES     = ("rising", "falling")
LEVELS    = {"gnd": "0 V", "vcc": "Vcc"}
VT_TABLES = tuple(f"{edge}_{level}" for edge in EDGES for level in LEVELS)
WAVEFORMS = "vt"
NAMED     = TABLES + COMPOSITES + (ORDER,) + VT_TABLES

# composite that holds the pad at the end of an edge
FINAL = {"rising": "enabled_high", "falling": "enabled_low"}

# model type: (tables it must have, composites)
PUSH_PULL   = (("pulldown", "pullup"), COMPOSITES)
ALWAYS_ON   = (("pulldown", "pullup"), ("enabled_low", "enabled_high"))
OPEN_LOW    = (("pulldown",),          ("enabled_low", "three_stated"))
OPEN_HIGH   = (("pullup",),            ("enabled_high", "three_stated"))
CLAMPS_ONLY = ((),                     ("three_stated",))
TYPES = {
    "3-state": PUSH_PULL, "I/O": PUSH_PULL, "3-state_ECL": PUSH_PULL, "I/O_ECL": PUSH_PULL,
    "3-state_diff": PUSH_PULL, "I/O_diff": PUSH_PULL,
    "Output": ALWAYS_ON, "Output_ECL": ALWAYS_ON, "Output_diff": ALWAYS_ON,
    "Open_drain": OPEN_LOW, "I/O_open_drain": OPEN_LOW, "Open_sink": OPEN_LOW, "I/O_open_sink": OPEN_LOW,
    "Open_source": OPEN_HIGH, "I/O_open_source": OPEN_HIGH,
    "Input": CLAMPS_ONLY, "Input_ECL": CLAMPS_ONLY, "Input_diff": CLAMPS_ONLY, "Terminator": CLAMPS_ONLY,
}
ECL        = ("Input_ECL", "Output_ECL", "I/O_ECL", "3-state_ECL")
RECEIVERS  = ("Input", "Input_ECL", "Input_diff", "Terminator")
NOT_JUDGED = {"Series": "series models have no I-V tables of a buffer",
              "Series_switch": "series switches have no I-V tables of a buffer"}

# composite that holds the pad once a driver of the type lets go
RELEASED = {"Open_drain": "rising", "I/O_open_drain": "rising", "Open_sink": "rising", "I/O_open_sink": "rising",
            "Open_source": "falling", "I/O_open_source": "falling"}

BOUNDS = {"monotonic": NOISE, "monotonic_held": NOISE, "monotonic_line": NOISE, "current": MAX_CURRENT,
          "resistance": MIN_RESISTANCE, "range_low": REACH, "range_high": REACH, "order": 0.0, "waveforms": 0.0}
UNITS  = {"monotonic": "A", "monotonic_held": "A", "monotonic_line": "A", "current": "A", "resistance": "Ohm",
          "range_low": "V", "range_high": "V", "settled": "V"}

SERIES = "The diode or ESD device model lacks series resistance."
ACTIONS = {
    "monotonic":  "Check the clamp split and the sweep convergence at those voltages.",
    "monotonic_held": "Check the clamp split, and extend the tables that stop short, since the fall depends on "
                      "the simulator's extension rule.",
    "monotonic_line": "Check the clamp split, and extend the tables that stop short, since the fall depends on "
                      "the simulator's extension rule.",
    "current":    SERIES,
    "resistance": SERIES,
    "range_low":  "The table stops short, and the simulator's extension rule will decide the curve there.",
    "range_high": "The table stops short, and the simulator's extension rule will decide the curve there.",
    "order":      "The file's min and max columns are weakest and strongest for one driver only.",
    "settled":    "The waveform has not settled to the I-V tables' level, so lengthen its window or check the "
                  "I-V tables at that load.",
    "waveforms":  "The model lacks the V-t data that a simulator needs for its edges.",
}

PREFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G", 12: "T"}


class QAError(Exception):
    pass


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    rule: str
    file: str
    model: str
    column: str
    corner: str
    table: str
    low: float
    high: float
    value: float
    bound: float
    broken: bool
    measured: str
    limit: str
    extension: str = ""     # the two extension rules at a range bound a table misses
    spread: float = math.nan    # A, the two extension rules' currents apart at that bound

    @property
    def key(self):
        return f"qa:{self.file}:{self.model}:{self.column}:{self.table}:{self.rule}"

    def line(self):
        corner = f" ({self.corner})" if self.corner else ""
        # Adding 0.0 turns a negative zero into a plain one
        low, high = self.low + 0.0, self.high + 0.0
        place = f"{low:.4g} V" if low == high else f"{low:.4g} V to {high:.4g} V"
        verdict = ACTIONS[self.rule] if self.broken else "Passes."
        extension = f" {self.extension}" if self.broken and self.extension else ""
        return (f"{self.file} {self.model} {self.column}{corner} {self.table} {self.rule} at {place}, "
                f"measured {self.measured}, bound {self.limit}. {verdict}{extension}")


def measure(value, unit):
    """Three significant digits and an SI prefix, as in 11.0 uA."""
    if not math.isfinite(value):
        return f"{value} {unit}"
    if value == 0:
        return f"0.00 {unit}"
    mantissa, exponent = f"{value:.2e}".split("e")
    group = 3 * (int(exponent) // 3)
    if group not in PREFIXES:
        return f"{value:.2e} {unit}"
    shift = int(exponent) - group
    return f"{float(mantissa) * 10 ** shift:.{2 - shift}f} {PREFIXES[group]}{unit}"


def measures(values, unit):
    """Each value to three significant digits of the largest, all with the largest one's SI prefix."""
    largest = max((abs(value) for value in values if math.isfinite(value)), default=0.0)
    group = 3 * (int(f"{largest:.2e}".split("e")[1]) // 3) if largest > 0 else 0
    if group not in PREFIXES:
        return [f"{value:.2e} {unit}" for value in values]
    digits = max(0, 2 - (int(f"{largest:.2e}".split("e")[1]) - group)) if largest > 0 else 2
    return [f"{value / 10.0 ** group + 0.0:.{digits}f} {PREFIXES[group]}{unit}" for value in values]


def limit_text(value, unit):
    # Bounds take the largest prefix that leaves at least 0.1, so that
    # 0.1 Ohm is not written as 100 mOhm
    group = max(group for group in PREFIXES if value >= 0.1 * 10.0 ** group)
    return f"{value / 10.0 ** group:g} {PREFIXES[group]}{unit}"


def judged(rule, place, low, high, value, extension="", spread=math.nan):
    bound = BOUNDS[rule]
    if rule == "resistance":
        broken = value < bound * (1 - ROUNDING)
    else:
        broken = value > bound * (1 + ROUNDING)
    return Result(rule, *place, float(low), float(high), float(value), bound, bool(broken),
                  measure(value, UNITS[rule]), limit_text(bound, UNITS[rule]), extension, float(spread))


# ----------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Rails:
    references: dict    # table: (reference in V, sense), the table voltage being sense * (Vpad - reference)
    units: dict         # table: Vcc of the table's span, V
    low: float          # V, lowest rail of the model
    high: float         # V, highest rail of the model


def rails(model, column):
    """Rails of one column from [Voltage Range] and the reference keywords.

    A Vcc-referenced table takes [Pullup Reference] or [POWER Clamp
    Reference] where given, else [Voltage Range], and each span is the
    difference between a table's own upper and lower rails.
    """
    def given(key, default):
        triple = model.references.get(key)
        return float(getattr(triple, column)) if triple is not None else default

    supply = float(getattr(model.voltage_range, column)) if model.voltage_range is not None else None
    pullup = given("pullup", supply)
    power = given("power_clamp", supply)
    ground = given("gnd_clamp", 0.0)
    if pullup is None:
        pullup = power
    if power is None:
        power = pullup
    if pullup is None:
        raise QAError(f"model {model.name} gives neither [Voltage Range] nor a Vcc reference")

    # ECL tables of both drivers are referenced to the upper rail
    if model.model_type in ECL:
        upper = given("pulldown", pullup)
        references = {"pulldown": (upper, -1), "pullup": (pullup, -1)}
        driver_low = ground
    else:
        driver_low = given("pulldown", 0.0)
        references = {"pulldown": (driver_low, 1), "pullup": (pullup, -1)}
        upper = pullup
    references.update({"gnd_clamp": (ground, 1), "power_clamp": (power, -1)})
    units = {"pulldown": upper - driver_low, "pullup": upper - driver_low,
             "gnd_clamp": power - ground, "power_clamp": power - ground}
    for table, unit in units.items():
        if not unit > 0:
            raise QAError(f"model {model.name} has no positive supply for [{KEYWORDS[table]}] in the {column} "
                          f"column ({unit:g} V between its rails)")
    return Rails(references, units, min(driver_low, ground), max(upper, power))


def supply(model, column):
    """Vcc of a column: [Voltage Range], else the pull-up or power clamp reference."""
    if model.voltage_range is not None:
        return float(getattr(model.voltage_range, column))
    return rails(model, column).references["pullup"][0]


# ----------------------------------------------------------------------
# Tables on their own
# ----------------------------------------------------------------------

def extended(voltage, current, bound, end):
    """(text, spread) of the current at a span bound past the table, by a line through the last two rows and
    by the last row held, and how far apart the two are."""
    rows = slice(0, 2) if end == "low" else slice(-2, None)
    volts, amps = voltage[rows], current[rows]
    held = float(amps[0] if end == "low" else amps[-1])
    if volts.size < 2:
        return f"With one row both extension rules give {measure(held, 'A')} at {bound + 0.0:.4g} V.", 0.0
    line = float(amps[0] + (bound - volts[0]) * (amps[1] - amps[0]) / (volts[1] - volts[0]))
    by_line, by_held, apart = measures([line, held, abs(line - held)], "A")
    return (f"At {bound + 0.0:.4g} V a line through the last two rows gives {by_line} and the last row held "
            f"gives {by_held}, {apart} apart.", abs(line - held))


def table_rules(table, column, vcc, place, notes=None):
    """Results of the rules on one table column. What a rule cannot judge goes into notes, where given."""
    voltage, current = table.voltage, getattr(table, column)
    start, end = SPAN[0] * vcc, SPAN[1] * vcc
    found = [judged("range_low", place, *sorted((start, voltage[0])), voltage[0] - start,
                    *extended(voltage, current, start, "low")),
             judged("range_high", place, *sorted((voltage[-1], end)), end - voltage[-1],
                    *extended(voltage, current, end, "high"))]

    # current at the rows and span ends inside the table
    points = np.unique(np.concatenate([voltage, [start, end]]))
    points = points[(points >= max(start, voltage[0])) & (points <= min(end, voltage[-1]))]
    if points.size:
        magnitude = np.abs(np.interp(points, voltage, current))
        worst = int(np.argmax(magnitude))
        found.append(judged("current", place, points[worst], points[worst], magnitude[worst]))

    # segments that overlap the span
    overlap = np.flatnonzero((voltage[1:] > start) & (voltage[:-1] < end))
    if overlap.size:
        with np.errstate(divide="ignore"):
            resistance = np.diff(voltage)[overlap] / np.abs(np.diff(current)[overlap])
        worst = int(np.argmin(resistance))
        row = overlap[worst]
        found.append(judged("resistance", place, voltage[row], voltage[row + 1], resistance[worst]))
    elif notes is not None:
        notes.append(f"resistance: [{KEYWORDS[place[4]]}] not judged in the {column} column, because no segment "
                     f"of its {voltage.size} row{'' if voltage.size == 1 else 's'} lies within -Vcc to 2Vcc")
    return found


# ----------------------------------------------------------------------
# Composites
# ----------------------------------------------------------------------

def beyond(voltage, current, points, rule):
    """Table current at points, past its ends by the extension rule (the last row held, or the line)."""
    found = np.interp(points, voltage, current)
    if rule == "monotonic_line" and voltage.size > 1:
        for side, outside in ((slice(0, 2), points < voltage[0]), (slice(-2, None), points > voltage[-1])):
            volts, amps = voltage[side], current[side]
            found[outside] = amps[0] + (points[outside] - volts[0]) * (amps[1] - amps[0]) / (volts[1] - volts[0])
    return found


def composite(model, state, column, rule="monotonic_held"):
    """(pad voltages, summed current, whether a table was extended) over the union of the tables' spans.

    A table that stops short of the union is extended by the rule, the
    last row held or a line through the last two rows.
    """
    pad, referenced, _ = SHARES[state]
    model_rails = rails(model, column)
    parts = [(getattr(model, name), *model_rails.references[name]) for name in pad + referenced
             if getattr(model, name) is not None]
    span = model_rails.high - model_rails.low
    start, end = model_rails.low - span, model_rails.high + span
    spans = [sorted(reference + sense * table.voltage[[0, -1]]) for table, reference, sense in parts]

    # With no table, the composite is zero over the whole span
    if not spans:
        return np.array([start, end]), np.zeros(2), False
    start, end = max(start, min(low for low, _ in spans)), min(end, max(high for _, high in spans))
    extended_any = any(low > start + 1e-9 or high < end - 1e-9 for low, high in spans)

    breakpoints = [np.array([start, end])] + [reference + sense * table.voltage for table, reference, sense in parts]
    points = np.unique(np.concatenate(breakpoints))
    points = points[(points >= start) & (points <= end)]
    total = np.zeros_like(points)
    for table, reference, sense in parts:
        total += beyond(table.voltage, getattr(table, column), sense * (points - reference), rule)
    return points, total, extended_any


def monotonic(points, total, place, rule="monotonic", extension=""):
    peak = np.maximum.accumulate(total)
    fall = peak - total
    second = int(np.argmax(fall))

    # The fall starts at the last point of the peak, past any flat top
    first = second - int(np.argmax(total[second::-1]))
    return judged(rule, place, points[first], points[second], fall[second], extension)


def composite_rules(model, state, column, place, notes):
    """The monotonic rule on one composite, under each extension rule where a table stops short."""
    points, total, partial = composite(model, state, column)
    if points.size < 2:
        notes.append(f"monotonic: {state} not judged in the {column} column, because its tables give "
                     f"{points.size} point{'' if points.size == 1 else 's'} within -Vcc to 2Vcc")
        return []
    if not partial:
        return [monotonic(points, total, place)]
    found = {}
    for rule in EXTENSIONS:
        points, total, _ = composite(model, state, column, rule)
        found[rule] = monotonic(points, total, place, rule)

    # A verdict that both extension rules give alike does not depend on them
    held, line = found.values()
    if np.allclose([held.low, held.high, held.value], [line.low, line.high, line.value], rtol=1e-9, atol=1e-15):
        return [replace(held, rule="monotonic", extension="The same under either extension rule.")]
    broken = [rule for rule, result in found.items() if result.broken]
    if len(broken) == 1:
        other = next(rule for rule in EXTENSIONS if rule not in broken)
        text = (f"The fall appears with {EXTENSIONS[broken[0]]} past a table's end and not with "
                f"{EXTENSIONS[other]}.")
    else:
        text = "The fall appears under both extension rules."
    return [replace(result, extension=text) if result.broken else result for result in found.values()]


# ----------------------------------------------------------------------
# Corner order by drive strength
# ----------------------------------------------------------------------

def compare(first, second):
    if abs(first - second) <= TIE * max(first, second):
        return 0
    return 1 if first > second else -1


def ranking(strength):
    names = sorted(COLUMNS, key=strength.get)
    text = names[0]
    for weaker, stronger in zip(names, names[1:]):
        text += (" = " if compare(strength[weaker], strength[stronger]) == 0 else " < ") + stronger
    return text


def order(model, name):
    middles, strengths = {}, {}
    for column in COLUMNS:
        model_rails = rails(model, column)
        middles[column] = (model_rails.low + model_rails.high) / 2
    for table_name in ("pulldown", "pullup"):
        table = getattr(model, table_name)
        strengths[table_name] = {}
        for column, middle in middles.items():
            reference, sense = rails(model, column).references[table_name]
            point = sense * (middle - reference)
            if not table.voltage[0] <= point <= table.voltage[-1]:
                return []   # a table short of VDDIO/2 is a range finding
            strengths[table_name][column] = abs(float(np.interp(point, table.voltage, getattr(table, column))))

    down, up = strengths["pulldown"], strengths["pullup"]
    value = 0.0
    for first, second in combinations(COLUMNS, 2):
        if compare(down[first], down[second]) * compare(up[first], up[second]) < 0:
            value = max(value, abs(up[first] - up[second]) / max(up[first], up[second]))

    measured = f"[Pulldown] {ranking(down)}, [Pullup] {ranking(up)}"
    return [Result("order", name, model.name, "all", "", ORDER, min(middles.values()), max(middles.values()),
                   value, BOUNDS["order"], value > BOUNDS["order"], measured, "equal orders")]


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

def at_level(voltage, level):
    return abs(voltage - level) <= ROUNDING * max(abs(level), 1.0)


def waveform_tables(model):
    """(edge, table name, waveform) in file order."""
    vcc = supply(model, "typ")
    named = []
    for edge in EDGES:
        seen = set()
        for number, waveform in enumerate(getattr(model, edge), 1):
            fixture = waveform.v_fixture.typ
            level = "gnd" if at_level(fixture, 0.0) else "vcc" if at_level(fixture, vcc) else None

            # A second waveform into the same level takes its number, so
            # that no two results share a key
            table = f"{edge}_{level}" if level and level not in seen else f"{edge}_{number}"
            seen.add(level)
            named.append((edge, table, waveform))
    return named


def dc_level(model, state, column, fixture, resistance, where, rule="monotonic_held"):
    """(pad voltage where the composite meets the fixture's load line, whether a table was extended)."""
    points, total, partial = composite(model, state, column, rule)
    if points.size < 2:
        raise QAError(f"{where}: the I-V tables of {state} give {points.size} point within -Vcc to 2Vcc")

    # the composite rises and the load line falls, both linear between points
    difference = total - (fixture - points) / resistance
    above = np.flatnonzero(difference >= 0)
    if not above.size or (above[0] == 0 and difference[0] > 0):
        raise QAError(f"{where}: the I-V tables of {state} meet no load of {resistance:g} Ohm to {fixture:g} V "
                      f"within {points[0]:.4g} V to {points[-1]:.4g} V")
    right = int(above[0])
    if difference[right] == 0:
        return float(points[right]), partial
    left = right - 1
    share = -difference[left] / (difference[right] - difference[left])
    return float(points[left] + share * (points[right] - points[left])), partial


def settled(model, edge, waveform, column, place):
    name, model_name, _, _, table = place
    where = f"{name}: model {model_name} waveform {table} ({column})"
    resistance = waveform.r_fixture
    fixture = getattr(waveform.v_fixture, column)
    voltage = getattr(waveform, column)
    if not (math.isfinite(resistance) and resistance > 0):
        raise QAError(f"{where}: R_fixture {resistance} is not a positive resistance")
    if not math.isfinite(fixture):
        raise QAError(f"{where}: V_fixture {fixture} is not a voltage")
    if not voltage.size or voltage.shape != waveform.time.shape or not math.isfinite(voltage[-1]):
        raise QAError(f"{where}: the column has no last point to judge")

    # the pad is left to the clamps where the driver lets go
    state = "three_stated" if RELEASED.get(model.model_type) == edge else FINAL[edge]
    level, partial = dc_level(model, state, column, fixture, resistance, where)
    levels = {"monotonic_held": level}
    if partial:
        levels["monotonic_line"] = dc_level(model, state, column, fixture, resistance, where, "monotonic_line")[0]

    # Where a table stops short, the level under either extension rule must hold
    found = []
    for rule, level in levels.items():
        current = (fixture - level) / resistance
        bound = max(SETTLE_SHARE * abs(current), SETTLE_FLOOR) * resistance
        found.append((abs(float(voltage[-1]) - level) / bound, abs(float(voltage[-1]) - level), bound, level, rule))
    _, value, bound, level, rule = max(found)
    extension = ""
    if partial and abs(levels["monotonic_held"] - levels["monotonic_line"]) <= ROUNDING * max(1.0, abs(level)):
        extension = "A table stops short, and either extension rule gives this level."
    elif partial:
        held, line = measures([levels["monotonic_held"], levels["monotonic_line"]], "V")
        extension = (f"A table stops short, so the level is {held} with the last row held and {line} with a line "
                     f"through the last two rows, and {EXTENSIONS[rule]} gives the larger error judged here.")
    return Result("settled", *place, level, level, value, bound, bool(value > bound * (1 + ROUNDING)),
                  measure(value, "V"), limit_text(bound, "V"), extension)


def coverage(model, name, foreign=False):
    """One result on the [Ramp] and, for the project's files, the four waveforms of each column."""
    missing = [] if model.ramp is not None else ["[Ramp]"]
    for edge in () if foreign else EDGES:
        for level, text in LEVELS.items():
            lacking = []
            for column in COLUMNS:
                target = 0.0 if level == "gnd" else getattr(model.voltage_range, column)
                if not any(at_level(getattr(waveform.v_fixture, column), target)
                           for waveform in getattr(model, edge)):
                    lacking.append(column)
            if lacking == list(COLUMNS):
                missing.append(f"{edge} into {text}")
            elif lacking:
                missing.append(f"{edge} into {text} ({', '.join(lacking)})")

    vcc = max(supply(model, column) for column in COLUMNS)
    measured = "missing " + ", ".join(missing) if missing else "none missing"
    limit = "[Ramp]" if foreign else "[Ramp] and four waveforms"
    return Result("waveforms", name, model.name, "all", "", WAVEFORMS, 0.0, vcc, float(len(missing)),
                  BOUNDS["waveforms"], bool(missing), measured, limit)


def disturbed(waveform):
    """Fixture elements that move the settled level away from R_fixture to V_fixture."""
    return [label for label in ("R_dut",) if waveform.extras.get(label)]


def vt_results(model, name, foreign=False):
    if model.model_type in RECEIVERS:
        if model.rising or model.falling:
            raise QAError(f"{name}: {model.model_type} model {model.name} has waveforms but no driver to settle "
                          f"them")
        return [], []

    found, unjudged = [coverage(model, name, foreign)], []
    for edge, table, waveform in waveform_tables(model):
        elements = disturbed(waveform)
        if elements:
            unjudged.append(f"{table}: settled level not judged, because {', '.join(elements)} is not zero")
            continue
        for column in judged_columns(model):
            corner = getattr(model.corners, column) if model.corners else ""
            found.append(settled(model, edge, waveform, column, (name, model.name, column, corner, table)))
    return found, unjudged


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def checkable(model, name):
    if model.model_type not in TYPES:
        raise QAError(f"{name}: model {model.name} has the unknown type {model.model_type}")
    for table in TYPES[model.model_type][0]:
        if getattr(model, table) is None:
            raise QAError(f"{name}: {model.model_type} model {model.name} has no [{KEYWORDS[table]}], "
                          f"so its composites cannot be formed")
    if TYPES[model.model_type] is CLAMPS_ONLY and model.gnd_clamp is None and model.power_clamp is None:
        added = model.subparameters.get("Add Submodel")
        where = f"; its tables sit in [Add Submodel] {', '.join(added)}, which is not judged" if added else ""
        raise QAError(f"{name}: {model.model_type} model {model.name} has no clamp table to judge{where}")
    for column in COLUMNS:
        try:
            rails(model, column)
        except QAError as error:
            raise QAError(f"{name}: {error}") from None


def table_rank(table):
    if table in NAMED:
        return (NAMED.index(table), 0)
    if table == WAVEFORMS:
        return (len(NAMED) + len(EDGES), 0)
    edge, number = table.rsplit("_", 1)
    return (len(NAMED) + EDGES.index(edge), int(number))


def sort_key(result):
    return (result.file, result.model, (COLUMNS + ("all",)).index(result.column),
            table_rank(result.table), RULES.index(result.rule))


@dataclass
class Judgement:
    """What the rules found in one model, what they passed over by design, and what they could not judge."""
    model: str
    model_type: str
    results: list
    passed_over: list
    unjudged: list = field(default_factory=list)


def judged_columns(model):
    """The columns that hold data of their own; a min or max column of NA alone is typ again."""
    return [column for column in COLUMNS if column not in model.absent_columns]


def judge_model(model, name, foreign=False):
    checkable(model, name)
    found, passed_over, unjudged = [], [], []
    if model.absent_columns:
        passed_over.append(f"{' and '.join(model.absent_columns)}: judged as typ once, since every I-V table "
                           f"gives {'them' if len(model.absent_columns) > 1 else 'it'} as NA")
    for column in judged_columns(model):
        model_rails = rails(model, column)
        corner = getattr(model.corners, column) if model.corners else ""
        for table in TABLES:
            if getattr(model, table) is not None:
                found += table_rules(getattr(model, table), column, model_rails.units[table],
                                     (name, model.name, column, corner, table), unjudged)
        for state in TYPES[model.model_type][1]:
            found += composite_rules(model, state, column, (name, model.name, column, corner, state), unjudged)
    if model.pulldown is not None and model.pullup is not None:
        if model.model_type in ECL:
            passed_over.append("order: not judged, since both ECL drivers source current from the upper rail")
        else:
            found += order(model, name)
    timing, unsettled = vt_results(model, name, foreign)
    return Judgement(model.name, model.model_type, sorted(found + timing, key=sort_key), passed_over,
                     unjudged + unsettled)


def results(data, name):
    """Results of the project's own file, where every rule must be judged."""
    found = []
    for model in data.models:
        judgement = judge_model(model, name)
        if judgement.unjudged:
            raise QAError(f"{name}: model {model.name}: {judgement.unjudged[0]}")
        found += judgement.results
    return sorted(found, key=sort_key)


def table_results(model, name):
    """The table rules alone, for a model whose composites cannot be formed."""
    found = []
    for column in judged_columns(model):
        try:
            model_rails = rails(model, column)
        except QAError:
            return found
        corner = getattr(model.corners, column) if model.corners else ""
        for table in TABLES:
            if getattr(model, table) is not None:
                found += table_rules(getattr(model, table), column, model_rails.units[table],
                                     (name, model.name, column, corner, table))
    return sorted(found, key=sort_key)


def judge_foreign(data, name):
    """Judgements of the models that have rules, and (model, type, reason) of those whose type has none.

    A model of a type with rules that cannot be judged keeps the table
    rules that can still run, and its reason stands in unjudged, which
    fails the check.
    """
    judgements, passed_over = [], []
    for model in data.models:
        if model.model_type in NOT_JUDGED:
            passed_over.append((model.name, model.model_type, NOT_JUDGED[model.model_type]))
            continue
        try:
            judgements.append(judge_model(model, name, foreign=True))
        except QAError as error:
            judgements.append(Judgement(model.name, model.model_type, table_results(model, name), [],
                                        [str(error).split(": ", 1)[-1]]))
    return judgements, passed_over


def check(path):
    path = Path(path)
    return results(ibis.read(path), path.name)


# ----------------------------------------------------------------------
# Files from elsewhere
# ----------------------------------------------------------------------

RULE_GROUPS = (("range_low", "range_high", "current", "resistance"), ("monotonic",),
               ("monotonic_held", "monotonic_line"), ("order",), ("waveforms",), ("settled",))


def applied(judgement):
    """Rules and the tables or composites they judged, one line a rule group."""
    lines = []
    for group in RULE_GROUPS:
        tables = []
        for result in judgement.results:
            if result.rule in group and result.table not in tables:
                tables.append(result.table)
        if tables:
            lines.append(f"{', '.join(group)} on {', '.join(tables)}")
    return lines


def check_foreign(path):
    """Results, report lines and what could not be judged, of a file read with the tolerant reading."""
    from .ibis import tolerant

    path = Path(path)
    data = tolerant.read(path)
    judgements, passed_over = judge_foreign(data, path.name)

    lines = [f"{path.name}: IBIS {data.version}, {len(data.components)} component"
             f"{'' if len(data.components) == 1 else 's'}, {len(data.models)} model"
             f"{'' if len(data.models) == 1 else 's'}"]
    for component in data.components:
        used = sorted({pin.model for pin in component.pins if pin.model.upper() not in tolerant.RESERVED_MODELS})
        lines.append(f"  component {component.name}: {len(component.pins)} pins, models or selectors "
                     f"{', '.join(used) or 'none'}")
    kinds = {}
    for model in data.models:
        kinds.setdefault(model.model_type, []).append(model.name)
    for kind, names in kinds.items():
        lines.append(f"  {kind}: {', '.join(names)}")
    for judgement in judgements:
        lines.append(f"  model {judgement.model} ({judgement.model_type}):")
        lines += [f"    {line}" for line in applied(judgement)]
        lines += [f"    {line}" for line in judgement.passed_over]
        lines += [f"    cannot judge: {line}" for line in judgement.unjudged]
    for name, kind, reason in passed_over:
        lines.append(f"  model {name} ({kind}) not judged: {reason}")
    for block in data.skipped:
        place = f"line {block.line}" if block.line == block.last else f"lines {block.line} to {block.last}"
        lines.append(f"  skipped [{block.title}] at {place}: {block.reason}")
    for remark in data.remarks:
        lines.append(f"  note: {remark}")
    found = sorted((result for judgement in judgements for result in judgement.results), key=sort_key)
    unjudged = [f"{judgement.model}: {line}" for judgement in judgements for line in judgement.unjudged]
    return found, lines, unjudged


def findings(results):
    return [result for result in results if result.broken]


def graded(found):
    """(findings in report order, range findings whose extension rules agree within AGREE).

    The range findings come after the others, those whose two extension
    rules differ most first.
    """
    ranges = [result for result in found if result.rule in ("range_low", "range_high")]
    others = [result for result in found if result not in ranges]
    apart = sorted((result for result in ranges if not result.spread <= AGREE), key=lambda result: -result.spread)
    agreeing = [result for result in ranges if result.spread <= AGREE]
    return others + apart, agreeing


# ----------------------------------------------------------------------
# Gate against the pending list
# ----------------------------------------------------------------------

def gate(findings, pending_text, files):
    names = {Path(file).name for file in files}
    rows = []
    for line in pending_text.splitlines():
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split(None, 1)
        if words[0].startswith("qa:"):
            rows.append((words[0], words[1] if len(words) > 1 else "", text))

    def matches(finding, row):
        return row[0] == finding.key and f"measured {finding.measured}" in row[1]

    listed = [finding for finding in findings if any(matches(finding, row) for row in rows)]
    unlisted = [finding for finding in findings if finding not in listed]
    stale = [text for key, rest, text in rows
             if any(key.startswith(f"qa:{name}:") for name in names)
             and not any(matches(finding, (key, rest)) for finding in findings)]
    return unlisted, listed, stale
