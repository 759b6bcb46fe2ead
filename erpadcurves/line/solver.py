# ----------------------------------------------------------------------
# solver.py    IBIS driver into a lossless line, Bergeron method
# ----------------------------------------------------------------------

import bisect
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from ..ibis import IV_TABLES, parse_number

ROOT        = Path(__file__).resolve().parents[2]
LINE_CONFIG = ROOT / "config" / "line.toml"

COLUMNS   = ("typ", "min", "max")
EDGES     = ("rising", "falling")
FAR_ENDS  = ("open", "rt", "c")
SENSES    = {"rising": 1, "falling": -1}

# A 2x2 solve whose two fixtures give nearly the same equations cannot
# separate Ku from Kd
SINGULAR = 1e-12

# Time step and node solve
MAX_STEP        = 5e-12      # s
TOLERANCE       = 1e-9       # V, Newton or bisection step that ends a solve
FIRST_SPAN      = 0.1        # V, first reach of a bracket search
SOLVE_LIMIT     = 200        # iterations of one node solve
EXPANSION_LIMIT = 40         # bracket doublings, 0.1 V x 2^40 passes any pad voltage
STEP_LIMIT      = 2_000_000  # time steps of one run


class LineError(ValueError):
    pass


# ----------------------------------------------------------------------
# I-V tables of one column
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Tables:
    """The four I-V tables of one model column, each (voltage, current) or None."""
    vcc: float
    c_comp: float
    pulldown: tuple | None
    pullup: tuple | None
    gnd_clamp: tuple | None
    power_clamp: tuple | None

    def current(self, name, volts):
        """Table current at pad voltages, the Vcc-referenced tables read at Vcc - V."""
        table = getattr(self, name)
        if table is None:
            return np.zeros_like(np.asarray(volts, dtype=float))
        argument = self.vcc - np.asarray(volts, dtype=float) if name in ("pullup", "power_clamp") else volts
        return np.interp(argument, *table)

    def clamps(self, volts):
        return self.current("gnd_clamp", volts) + self.current("power_clamp", volts)


def tables(model, column):
    if column not in COLUMNS:
        raise LineError(f"unknown column {column}: give typ, min or max")
    found = {}
    for _, attribute in IV_TABLES:
        table = getattr(model, attribute)
        found[attribute] = None if table is None else (np.asarray(table.voltage, dtype=float),
                                                       np.asarray(getattr(table, column), dtype=float))
    return Tables(float(getattr(model.voltage_range, column)), float(getattr(model.c_comp, column)), **found)


# ----------------------------------------------------------------------
# Switching coefficients
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Switching:
    time: np.ndarray    # s from the OUT 50 % point
    ku: np.ndarray
    kd: np.ndarray

    def at(self, time):
        """Ku and Kd at any time, holding the first and last values outside the table."""
        return np.interp(time, self.time, self.ku), np.interp(time, self.time, self.kd)


def fixture_pair(model, column, edge):
    """The edge's two waveforms, into the lower and the upper fixture level."""
    if edge not in EDGES:
        raise LineError(f"unknown edge {edge}: give rising or falling")
    waveforms = getattr(model, edge)
    if len(waveforms) != 2:
        raise LineError(f"model {model.name} has {len(waveforms)} {edge} waveforms, Ku and Kd need exactly two")
    pair = sorted(waveforms, key=lambda waveform: getattr(waveform.v_fixture, column))
    if getattr(pair[0].v_fixture, column) == getattr(pair[1].v_fixture, column):
        raise LineError(f"the two {edge} waveforms of {model.name} share one fixture level")
    return pair


def switching(model, column, edge):
    """Ku(t) and Kd(t) solved sample by sample from the edge's two fixture waveforms.

    At every time of either waveform, each fixture gives one equation of
    the pad's current balance,

        (Vfix - V) / Rfix = Ku Ipu(Vcc - V) + Kd Ipd(V) + Igc(V) + Ipc(Vcc - V) + C_comp dV/dt,

    and the two are solved together for Ku and Kd.
    """
    columns = tables(model, column)
    if columns.pulldown is None or columns.pullup is None:
        raise LineError(f"model {model.name} needs [Pulldown] and [Pullup] for Ku and Kd")
    pair = fixture_pair(model, column, edge)
    time = np.unique(np.concatenate([waveform.time for waveform in pair]))
    if time.size < 2:
        raise LineError(f"the {edge} waveforms of {model.name} hold fewer than two times")

    rows, sides = [], []
    for waveform in pair:
        volts = np.interp(time, waveform.time, getattr(waveform, column))
        slope = np.gradient(volts, time)
        fixture = getattr(waveform.v_fixture, column)
        rows.append((columns.current("pullup", volts), columns.current("pulldown", volts)))
        sides.append((fixture - volts) / waveform.r_fixture - columns.clamps(volts) - columns.c_comp * slope)

    (up_1, down_1), (up_2, down_2) = rows
    determinant = up_1 * down_2 - up_2 * down_1
    scale = np.maximum(np.abs(up_1 * down_2), np.abs(up_2 * down_1))
    weak = np.abs(determinant) <= SINGULAR * np.maximum(scale, 1e-30)
    if weak.any():
        where = time[int(np.flatnonzero(weak)[0])]
        raise LineError(f"the {edge} fixtures of {model.name} ({column}) do not separate Ku from Kd at "
                        f"{where:.4g} s")
    ku = (sides[0] * down_2 - sides[1] * down_1) / determinant
    kd = (up_1 * sides[1] - up_2 * sides[0]) / determinant
    return Switching(time, ku, kd)


# ----------------------------------------------------------------------
# Pad currents as one piecewise-linear curve
# ----------------------------------------------------------------------

class PadCurrents:
    """Pull-up, pull-down and clamp currents of one column against the pad voltage.

    The breakpoints of all four tables, the Vcc-referenced ones moved to
    the pad voltage, form one grid on which every table is linear between
    neighbours, so each segment holds an intercept and a slope per table.
    Outside the grid every table holds its end value, as np.interp does.
    """

    def __init__(self, columns):
        points = [np.zeros(0)]
        for name in ("pulldown", "gnd_clamp"):
            if getattr(columns, name) is not None:
                points.append(getattr(columns, name)[0])
        for name in ("pullup", "power_clamp"):
            if getattr(columns, name) is not None:
                points.append(columns.vcc - getattr(columns, name)[0])
        grid = np.unique(np.concatenate(points))
        if grid.size == 0:
            grid = np.zeros(1)
        self.grid = grid.tolist()
        self.c_comp = columns.c_comp

        up = columns.current("pullup", grid)
        down = columns.current("pulldown", grid)
        clamps = columns.clamps(grid)
        self.up, self.down, self.clamps = (self.segments(grid, values) for values in (up, down, clamps))

    @staticmethod
    def segments(grid, values):
        slopes = np.diff(values) / np.diff(grid) if grid.size > 1 else np.zeros(0)
        intercepts = values[:-1] - slopes * grid[:-1]
        return (np.concatenate([[values[0]], intercepts, [values[-1]]]).tolist(),
                np.concatenate([[0.0], slopes, [0.0]]).tolist())

    def balance(self, volts, ku, kd, conductance, offset):
        """(current, slope) of Ku Ipu + Kd Ipd + clamps + conductance V - offset at a pad voltage."""
        index = bisect.bisect_right(self.grid, volts)
        (up_a, up_s), (down_a, down_s), (clamp_a, clamp_s) = self.up, self.down, self.clamps
        slope = ku * up_s[index] + kd * down_s[index] + clamp_s[index] + conductance
        value = ku * up_a[index] + kd * down_a[index] + clamp_a[index] + slope * volts - offset
        return value, slope

    def current(self, volts, ku=0.0, kd=0.0):
        return self.balance(volts, ku, kd, 0.0, 0.0)


def root(evaluate, arguments, guess, what):
    """Voltage where an increasing current balance is zero.

    Newton steps are taken while they stay inside the bracket found so
    far. A step that leaves it bisects the bracket, and while one side is
    still open the search reaches out from the last point by a doubling
    span.
    """
    low, high = -math.inf, math.inf
    volts, span, expansions = guess, FIRST_SPAN, 0
    for _ in range(SOLVE_LIMIT):
        value, slope = evaluate(volts, *arguments)
        if value == 0.0:
            return volts
        if value > 0.0:
            high = volts
        else:
            low = volts
        trial = volts - value / slope if slope > 0.0 else math.nan
        if not low < trial < high:
            if low == -math.inf or high == math.inf:
                expansions += 1
                if expansions > EXPANSION_LIMIT:
                    raise LineError(f"{what}: no current balance within {span:.3g} V of {guess:.6g} V")
                trial = volts - span if value > 0.0 else volts + span
                span *= 2.0
            else:
                trial = 0.5 * (low + high)
        if abs(trial - volts) <= TOLERANCE:
            return trial
        volts = trial
    raise LineError(f"{what}: no current balance after {SOLVE_LIMIT} iterations from {guess:.6g} V")


# ----------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------

def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and 0.0 < value < math.inf


@dataclass(frozen=True)
class Load:
    """A line of z0 Ohm and td s behind rs Ohm, ending open, in rt Ohm to vt V, or in c F to VSSIO."""
    z0: float
    td: float
    rs: float
    far: str
    rt: float | None = None
    vt: float | None = None
    c: float | None = None

    def __post_init__(self):
        for name in ("z0", "td"):
            if not positive(getattr(self, name)):
                raise LineError(f"load {name} = {getattr(self, name)!r} must be a positive number")
        if not (self.rs == 0 or positive(self.rs)):
            raise LineError(f"load rs = {self.rs!r} must be zero or a positive number")
        if self.far not in FAR_ENDS:
            raise LineError(f"unknown far end {self.far!r}: give open, rt or c")
        given = {name for name in ("rt", "vt", "c") if getattr(self, name) is not None}
        wanted = {"open": set(), "rt": {"rt", "vt"}, "c": {"c"}}[self.far]
        if given != wanted:
            raise LineError(f"a far end {self.far} takes {', '.join(sorted(wanted)) or 'no values'}, "
                            f"not {', '.join(sorted(given)) or 'none'}")
        for name in ("rt", "c"):
            if getattr(self, name) is not None and not positive(getattr(self, name)):
                raise LineError(f"load {name} = {getattr(self, name)!r} must be a positive number")
        if self.vt is not None and (isinstance(self.vt, bool) or not (isinstance(self.vt, (int, float))
                                                                    and math.isfinite(self.vt))):
            raise LineError(f"load vt = {self.vt!r} must be a number")

    def label(self):
        """Short name of the load for output files, such as z65_td1000p_rs0_open."""
        far = self.far
        if self.far == "rt":
            far = f"rt{self.rt:g}_vt{self.vt:g}"
        elif self.far == "c":
            far = f"c{self.c * 1e12:.6g}p"
        return f"z{self.z0:g}_td{self.td * 1e12:.6g}p_rs{self.rs:g}_{far}"


def far_value(text, key, vcc):
    """One far-end value, a number with an optional scale suffix, or vt as vcc or vcc/N."""
    if key == "vt" and text.lower().startswith("vcc"):
        if vcc is None:
            raise LineError(f"vt={text} needs the column's Vcc")
        divisor = text[3:]
        if not divisor:
            return float(vcc)
        if not divisor.startswith("/"):
            raise LineError(f"vt={text} must be vcc or vcc/N")
        parts = far_value(divisor[1:], "divisor", None)
        if not parts > 0:
            raise LineError(f"vt={text} must divide Vcc by a positive number")
        return float(vcc) / parts
    try:
        return parse_number(text)
    except ValueError as error:
        raise LineError(f"{key}={text}: {error}") from None


def parse_far(text, vcc=None):
    """Far-end fields of a Load from open, rt=OHM,vt=V or c=F."""
    if not isinstance(text, str) or not text.strip():
        raise LineError("give the far end as open, rt=OHM,vt=V or c=F")
    if text.strip() == "open":
        return {"far": "open"}
    values = {}
    for part in text.split(","):
        key, equals, value = (piece.strip() for piece in part.partition("="))
        if not equals or key not in ("rt", "vt", "c") or key in values or not value:
            raise LineError(f"far end {text!r}: give open, rt=OHM,vt=V or c=F")
        values[key] = far_value(value, key, vcc)
    far = "c" if "c" in values else "rt"
    Load(1.0, 1.0, 0.0, far, **values)
    return {"far": far, **values}


def loads(vcc, path=LINE_CONFIG):
    """The line loads of [line.loads] by name, with Vcc for a far end given against it."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LineError(f"{path}: {error}") from None
    table = data.get("line", {}).get("loads") if isinstance(data.get("line"), dict) else None
    if not isinstance(table, dict) or not table:
        raise LineError(f"{path} has no [line.loads]")
    found = {}
    for name, entry in table.items():
        keys = {"z0_ohm", "td_s", "rs_ohm", "far"}
        if not isinstance(entry, dict) or set(entry) != keys:
            raise LineError(f"{path}: load {name} must give exactly {', '.join(sorted(keys))}")
        try:
            found[name] = Load(entry["z0_ohm"], entry["td_s"], entry["rs_ohm"], **parse_far(entry["far"], vcc))
        except LineError as error:
            raise LineError(f"{path}: load {name}: {error}") from None
    return found


# ----------------------------------------------------------------------
# Line run
# ----------------------------------------------------------------------

class Result(NamedTuple):
    time: np.ndarray    # s from the OUT 50 % point
    near: np.ndarray    # V, driver pad
    far: np.ndarray     # V, receiver pad


def steps_in(span, step=None):
    """Least whole number of steps in a span that keeps each at most step, MAX_STEP by default."""
    step = MAX_STEP if step is None else step
    if not (step > 0 and math.isfinite(step)):
        raise LineError(f"step {step!r} must be a positive number")
    return max(1, math.ceil(span / step * (1 - 1e-12)))


def far_static(load):
    """Conductance and offset that the far end's load adds to the receiver's balance."""
    if load.far == "rt":
        return 1.0 / load.rt, load.vt / load.rt
    return 0.0, 0.0


def dc_state(driver, receiver, ku, kd, load):
    """(near, far, current into the line) with every capacitor open and the line a wire."""
    conductance, offset = far_static(load)

    def residual(far):
        current, slope = receiver.balance(far, 0.0, 0.0, conductance, offset)
        near = far + load.rs * current
        value, near_slope = driver.current(near, ku, kd)
        return value + current, near_slope * (1.0 + load.rs * slope) + slope

    far = root(residual, (), 0.0, "DC state")
    current = receiver.balance(far, 0.0, 0.0, conductance, offset)[0]
    return far + load.rs * current, far, current


def simulate(driver_model, receiver_model, column, edge, load, stop, start=-1e-9, step=None):
    """Near- and far-end voltages of one edge into a load, from start to stop s after the OUT 50 % point.

    The step is Td/N at most step (5 ps by default), and start is moved
    down onto the grid so that time zero is a sample.
    """
    if not isinstance(load, Load):
        raise LineError("give the load as a Load")
    if not (start <= 0.0 < stop and math.isfinite(stop) and math.isfinite(start)):
        raise LineError(f"the run must start at or before 0 and stop after it, not {start!r} to {stop!r}")
    found = switching(driver_model, column, edge)
    driver, receiver = PadCurrents(tables(driver_model, column)), PadCurrents(tables(receiver_model, column))
    delay = steps_in(load.td, step)
    h = load.td / delay
    first, last = math.floor(start / h + 1e-9), math.ceil(stop / h - 1e-9)
    count = last - first
    if count > STEP_LIMIT:
        raise LineError(f"{count} steps of {h:.4g} s are more than {STEP_LIMIT}")
    time = np.arange(first, last + 1) * h
    ku, kd = (values.tolist() for values in found.at(time))

    # DC state before the edge. Each end sends V + Z0 I into the line, and
    # what reaches an end left the other one delay steps before.
    near, far, current = dc_state(driver, receiver, ku[0], kd[0], load)
    z0, series = load.z0, load.rs + load.z0
    forward = [far + z0 * current] * (count + 1)
    backward = [far - z0 * current] * (count + 1)
    near_v, far_v = [near] * (count + 1), [far] * (count + 1)

    # Trapezoidal companions of the capacitors
    near_c = 2.0 * driver.c_comp / h
    far_c = 2.0 * (receiver.c_comp + (load.c or 0.0)) / h
    load_g, load_offset = far_static(load)
    near_g, far_g = near_c + 1.0 / series, far_c + 1.0 / z0 + load_g
    near_i = far_i = 0.0

    near_balance, far_balance = driver.balance, receiver.balance
    for n in range(1, count + 1):
        back, ahead = (backward[n - delay], forward[n - delay]) if n >= delay else (backward[0], forward[0])

        # Near end
        offset = near_c * near + near_i + back / series
        volts = root(near_balance, (ku[n], kd[n], near_g, offset), near, "near end")
        near_i = near_c * (volts - near) - near_i
        near = near_v[n] = volts
        forward[n] = back + 2.0 * z0 * (volts - back) / series

        # Far end
        offset = far_c * far + far_i + ahead / z0 + load_offset
        volts = root(far_balance, (0.0, 0.0, far_g, offset), far, "far end")
        far_i = far_c * (volts - far) - far_i
        far = far_v[n] = volts
        backward[n] = 2.0 * volts - ahead

    return Result(time, np.array(near_v), np.array(far_v))


def fixture(model, column, edge, r, v, step=None):
    """(time, pad voltage) of one edge into r Ohm to v V over the edge's waveform table."""
    if not (r > 0 and math.isfinite(r) and math.isfinite(v)):
        raise LineError(f"fixture {r!r} Ohm to {v!r} V must be a positive resistance to a finite voltage")
    found = switching(model, column, edge)
    driver = PadCurrents(tables(model, column))
    end = float(found.time[-1])
    count = steps_in(end, step)
    if count > STEP_LIMIT:
        raise LineError(f"{count} steps are more than {STEP_LIMIT}")
    h = end / count
    time = np.linspace(0.0, end, count + 1)
    ku, kd = (values.tolist() for values in found.at(time))

    volts = root(driver.balance, (ku[0], kd[0], 1.0 / r, v / r), 0.0, "fixture DC state")
    pad = [volts] * (count + 1)
    companion, current = 2.0 * driver.c_comp / h, 0.0
    conductance, balance = companion + 1.0 / r, driver.balance
    for n in range(1, count + 1):
        offset = companion * volts + current + v / r
        solved = root(balance, (ku[n], kd[n], conductance, offset), volts, "fixture")
        current = companion * (solved - volts) - current
        volts = pad[n] = solved
    return time, np.array(pad)


# ----------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------

def waveform(time, volts):
    try:
        time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    except (TypeError, ValueError):
        raise LineError("a waveform must hold numbers") from None
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise LineError(f"a waveform needs two or more (time, voltage) samples, found shapes "
                        f"{time.shape} and {volts.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise LineError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise LineError("a waveform's time does not increase")
    return time, volts


def sense_of(sense):
    if sense not in (1, -1):
        raise LineError(f"sense {sense!r} must be 1 (rising) or -1 (falling)")
    return sense


def crossing(time, volts, level, sense, after=None):
    """First time at or after after that volts passes level in the direction sense, linear between samples."""
    time, volts = waveform(time, volts)
    sense = sense_of(sense)
    if not math.isfinite(level):
        raise LineError(f"level {level!r} must be a number")
    below, reached = sense * (volts[:-1] - level) < 0, sense * (volts[1:] - level) >= 0
    index = np.flatnonzero(below & reached)
    t0, t1, v0, v1 = time[index], time[index + 1], volts[index], volts[index + 1]
    found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if after is not None:
        found = found[found >= after]
    if found.size == 0:
        direction = "rising" if sense > 0 else "falling"
        raise LineError(f"the waveform never crosses {level:.4g} V {direction}"
                        + ("" if after is None else f" after {after:.4g} s"))
    return float(found[0])


def departure(time, volts, fraction, vcc, sense):
    """First time the pad has moved by fraction of Vcc from its first sample in the direction sense."""
    if not (0 < fraction < 1 and vcc > 0):
        raise LineError(f"departure of {fraction!r} of Vcc = {vcc!r} V: give a share between 0 and 1 of a "
                        "positive Vcc")
    time, volts = waveform(time, volts)
    sense = sense_of(sense)
    return crossing(time, volts, volts[0] + sense * fraction * vcc, sense)


class Peaks(NamedTuple):
    maximum: float
    maximum_time: float
    minimum: float
    minimum_time: float


def peaks(time, volts, after):
    """Greatest and least voltages from a time on, each at its first instant.

    The waveform is linear between samples, so its value at after counts
    as well as every later sample. A peak then does not depend on where
    the first sample after a crossing falls.
    """
    time, volts = waveform(time, volts)
    if not (math.isfinite(after) and time[0] <= after <= time[-1]):
        raise LineError(f"no samples after {after!r} s, the waveform runs from {time[0]:.4g} to {time[-1]:.4g} s")
    later = time > after
    times = np.concatenate([[after], time[later]])
    values = np.concatenate([[np.interp(after, time, volts)], volts[later]])
    high, low = int(np.argmax(values)), int(np.argmin(values))
    return Peaks(float(values[high]), float(times[high]), float(values[low]), float(times[low]))


class FarEnd(NamedTuple):
    level: float        # V, midpoint of the far end's first and last values
    crossing: float     # s from the OUT 50 % point
    maximum: float      # V, after the crossing
    minimum: float      # V, after the crossing


def far_end(result, edge):
    """Far-end 50 % crossing and peaks of one run."""
    if edge not in SENSES:
        raise LineError(f"unknown edge {edge}: give rising or falling")
    sense = SENSES[edge]
    first, final = float(result.far[0]), float(result.far[-1])
    if sense * (final - first) <= 0:
        raise LineError(f"the far end ends at {final:.4g} V from {first:.4g} V, which is no {edge} edge")
    level = 0.5 * (first + final)
    when = crossing(result.time, result.far, level, sense)
    found = peaks(result.time, result.far, when)
    return FarEnd(level, when, found.maximum, found.minimum)


# ----------------------------------------------------------------------
# Output files
# ----------------------------------------------------------------------

def write_run(result, folder, stem, title):
    """CSV of both ends and a PNG plot, as folder/stem.csv and folder/stem.png."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / f"{stem}.csv"
    rows = np.column_stack([result.time, result.near, result.far])
    np.savetxt(table, rows, delimiter=",", header="time_s,near_v,far_v", comments="", fmt="%.9e")

    figure, axes = plt.subplots(figsize=(9, 4.5))
    axes.plot(result.time * 1e9, result.near, label="near end")
    axes.plot(result.time * 1e9, result.far, label="far end")
    axes.set_xlabel("time from OUT 50 % (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    plot = folder / f"{stem}.png"
    figure.savefig(plot, dpi=90)
    plt.close(figure)
    return table, plot
