# ----------------------------------------------------------------------
# qa.py    Quality rules over the tables of an IBIS file
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from . import ibis
from .iv import SHARES, TIE

RULES = ("monotonic", "current", "resistance", "range_low", "range_high", "order", "settled", "waveforms")

NOISE          = 10e-6     # A, largest fall of a composite
MAX_CURRENT    = 10.0      # A, largest current of a table
MIN_RESISTANCE = 0.1       # Ohm, least abs(dV/dI) of a segment
REACH          = 1e-3      # V, largest shortfall of a table end
SPAN           = (-1, 2)   # table span in multiples of Vcc
SETTLE_SHARE   = 0.02      # settled level, share of the fixture current
SETTLE_FLOOR   = 100e-6    # A, settled level, least fixture current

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
TYPES = {
    "3-state":        (("pulldown", "pullup"), COMPOSITES),
    "I/O":            (("pulldown", "pullup"), COMPOSITES),
    "I/O_open_drain": (("pulldown",),          ("enabled_low", "three_stated")),
    "Input":          ((),                     ("three_stated",)),
}

BOUNDS = {"monotonic": NOISE, "current": MAX_CURRENT, "resistance": MIN_RESISTANCE,
          "range_low": REACH, "range_high": REACH, "order": 0.0, "waveforms": 0.0}
UNITS  = {"monotonic": "A", "current": "A", "resistance": "Ohm", "range_low": "V", "range_high": "V",
          "settled": "V"}

SERIES = "The diode or ESD device model lacks series resistance."
ACTIONS = {
    "monotonic":  "Check the clamp split and the sweep convergence at those voltages.",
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

    @property
    def key(self):
        return f"qa:{self.file}:{self.model}:{self.column}:{self.table}:{self.rule}"

    def line(self):
        corner = f" ({self.corner})" if self.corner else ""
        place = f"{self.low:.4g} V" if self.low == self.high else f"{self.low:.4g} V to {self.high:.4g} V"
        verdict = ACTIONS[self.rule] if self.broken else "Passes."
        return (f"{self.file} {self.model} {self.column}{corner} {self.table} {self.rule} at {place}, "
                f"measured {self.measured}, bound {self.limit}. {verdict}")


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


def limit_text(value, unit):
    # Bounds take the largest prefix that leaves at least 0.1, so that
    # 0.1 Ohm is not written as 100 mOhm
    group = max(group for group in PREFIXES if value >= 0.1 * 10.0 ** group)
    return f"{value / 10.0 ** group:g} {PREFIXES[group]}{unit}"


def judged(rule, place, low, high, value):
    bound = BOUNDS[rule]
    if rule == "resistance":
        broken = value < bound * (1 - ROUNDING)
    else:
        broken = value > bound * (1 + ROUNDING)
    return Result(rule, *place, float(low), float(high), float(value), bound, bool(broken),
                  measure(value, UNITS[rule]), limit_text(bound, UNITS[rule]))


# ----------------------------------------------------------------------
# Tables on their own
# ----------------------------------------------------------------------

def table_rules(table, column, vcc, place):
    voltage, current = table.voltage, getattr(table, column)
    start, end = SPAN[0] * vcc, SPAN[1] * vcc
    found = [judged("range_low", place, *sorted((start, voltage[0])), voltage[0] - start),
             judged("range_high", place, *sorted((voltage[-1], end)), end - voltage[-1])]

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
    return found


# ----------------------------------------------------------------------
# Composites
# ----------------------------------------------------------------------

def composite(model, state, column, vcc):
    """Pad voltages and summed current, where every table of the composite is defined."""
    pad, referenced, _ = SHARES[state]
    parts = [(getattr(model, name), name in referenced) for name in pad + referenced
             if getattr(model, name) is not None]
    start, end = SPAN[0] * vcc, SPAN[1] * vcc
    breakpoints = [np.array([start, end])]
    for table, flipped in parts:
        voltage = vcc - table.voltage[::-1] if flipped else table.voltage
        breakpoints.append(voltage)
        start, end = max(start, voltage[0]), min(end, voltage[-1])

    points = np.unique(np.concatenate(breakpoints))
    points = points[(points >= start) & (points <= end)]
    total = np.zeros_like(points)
    for table, flipped in parts:
        total += np.interp(vcc - points if flipped else points, table.voltage, getattr(table, column))
    return points, total


def monotonic(points, total, place):
    peak = np.maximum.accumulate(total)
    fall = peak - total
    second = int(np.argmax(fall))

    # The fall starts at the last point of the peak, past any flat top
    first = second - int(np.argmax(total[second::-1]))
    return judged("monotonic", place, points[first], points[second], fall[second])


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
    middles = {column: getattr(model.voltage_range, column) / 2 for column in COLUMNS}
    strengths = {}
    for table_name in ("pulldown", "pullup"):
        table = getattr(model, table_name)
        if any(not table.voltage[0] <= middle <= table.voltage[-1] for middle in middles.values()):
            return []   # a table short of VDDIO/2 is a range finding
        strengths[table_name] = {column: abs(float(np.interp(middle, table.voltage, getattr(table, column))))
                                 for column, middle in middles.items()}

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
    vcc = model.voltage_range.typ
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


def dc_level(model, state, column, vcc, fixture, resistance, where):
    """Pad voltage where the composite meets the fixture's load line."""
    points, total = composite(model, state, column, vcc)
    if not points.size:
        raise QAError(f"{where}: the I-V tables of {state} share no span")

    # the composite rises and the load line falls, both linear between points
    difference = total - (fixture - points) / resistance
    above = np.flatnonzero(difference >= 0)
    if not above.size or (above[0] == 0 and difference[0] > 0):
        raise QAError(f"{where}: the I-V tables of {state} meet no load of {resistance:g} Ohm to {fixture:g} V "
                      f"within {points[0]:.4g} V to {points[-1]:.4g} V")
    right = int(above[0])
    if difference[right] == 0:
        return float(points[right])
    left = right - 1
    share = -difference[left] / (difference[right] - difference[left])
    return float(points[left] + share * (points[right] - points[left]))


def settled(model, edge, waveform, column, vcc, place):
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

    state = FINAL[edge]
    if model.model_type == "I/O_open_drain" and edge == "rising":
        state = "three_stated"   # the pull-down lets go and nothing drives high
    level = dc_level(model, state, column, vcc, fixture, resistance, where)

    current = (fixture - level) / resistance
    bound = max(SETTLE_SHARE * abs(current), SETTLE_FLOOR) * resistance
    value = abs(float(voltage[-1]) - level)
    return Result("settled", *place, level, level, value, bound, bool(value > bound * (1 + ROUNDING)),
                  measure(value, "V"), limit_text(bound, "V"))


def coverage(model, name):
    """One result on the [Ramp] and the four waveforms of each column."""
    missing = [] if model.ramp is not None else ["[Ramp]"]
    for edge in EDGES:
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

    vcc = max(getattr(model.voltage_range, column) for column in COLUMNS)
    measured = "missing " + ", ".join(missing) if missing else "none missing"
    return Result("waveforms", name, model.name, "all", "", WAVEFORMS, 0.0, vcc, float(len(missing)),
                  BOUNDS["waveforms"], bool(missing), measured, "[Ramp] and four waveforms")


def vt_results(model, name):
    if model.model_type == "Input":
        if model.rising or model.falling:
            raise QAError(f"{name}: Input model {model.name} has waveforms but no driver to settle them")
        return []

    found = [coverage(model, name)]
    for edge, table, waveform in waveform_tables(model):
        for column in COLUMNS:
            vcc = getattr(model.voltage_range, column)
            corner = getattr(model.corners, column) if model.corners else ""
            found.append(settled(model, edge, waveform, column, vcc, (name, model.name, column, corner, table)))
    return found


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
    for column in COLUMNS:
        if not getattr(model.voltage_range, column) > 0:
            raise QAError(f"{name}: model {model.name} has no positive Vcc in the {column} column")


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


def results(data, name):
    found = []
    for model in data.models:
        checkable(model, name)
        for column in COLUMNS:
            vcc = getattr(model.voltage_range, column)
            corner = getattr(model.corners, column) if model.corners else ""
            for table in TABLES:
                if getattr(model, table) is not None:
                    found += table_rules(getattr(model, table), column, vcc,
                                         (name, model.name, column, corner, table))
            for state in TYPES[model.model_type][1]:
                points, total = composite(model, state, column, vcc)
                if points.size:
                    found.append(monotonic(points, total, (name, model.name, column, corner, state)))
        if model.pulldown is not None and model.pullup is not None:
            found += order(model, name)
        found += vt_results(model, name)
    return sorted(found, key=sort_key)


def check(path):
    path = Path(path)
    return results(ibis.read(path), path.name)


def findings(results):
    return [result for result in results if result.broken]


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
