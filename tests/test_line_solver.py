# ----------------------------------------------------------------------
# test_line_solver.py    Line solver, K(t) solve and waveform figures
# ----------------------------------------------------------------------

import difflib
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from erpadcurves import cli, ibis, vt
from erpadcurves.line import solver
from erpadcurves.ibis import IbisFile, IVTable, Model, Triple, Waveform

ROOT   = Path(__file__).resolve().parent.parent
BUILT      = ROOT / "build" / "ibis" / "gpiov2.ibs"
CANDIDATES = ROOT / "build" / "ibis" / "candidates" / "gpiov2.ibs"
CASES  = Path(__file__).parent / "cases" / "line"
FAULTS = Path(__file__).parent / "faults"
NS, PS = 1e-9, 1e-12

# Linear driver of the hand cases
VCC       = 3.3        # V
RD        = 40.0       # Ohm, pull-up and pull-down
C_HAND    = 2e-12      # F
R_FIXTURE = 50.0       # Ohm
RAMP      = (0.5e-9, 1.5e-9)
END       = 5e-9

OUTPUTS   = ("gpiov2_strong", "gpiov2_slow", "gpiov2_pullup")
RECEIVER  = "gpiov2_in_pullup"
CORNER    = "tt_025C_3v30"


# ----------------------------------------------------------------------
# Linear driver files
# ----------------------------------------------------------------------

def same(value):
    return Triple(value, value, value)


def straight(sign):
    """A table through 0 of slope sign / RD, wide enough that no pad voltage reaches its ends."""
    voltage = np.array([-3 * VCC, 4 * VCC])
    current = sign * voltage / RD
    return IVTable(voltage, current, current, current)


def response(time, knots, source_v, source_r, c):
    """Exact pad voltage of the linear driver with Ku at knots (Kd = 1 - Ku) into source_r Ohm to source_v V.

    C dV/dt = (source_v - V) / source_r + (Ku VCC - V) / RD, held at its DC
    value before the first knot. Ku is linear between knots.
    """
    time = np.asarray(time, dtype=float)
    knot_t, knot_k = (np.asarray(values, dtype=float) for values in zip(*knots))
    conductance = 1 / source_r + 1 / RD
    gain = VCC / RD / conductance

    def level(k):
        return source_v / source_r / conductance + gain * k

    if c == 0:
        return level(np.interp(time, knot_t, knot_k))
    rate = conductance / c
    volts = np.full(time.shape, level(knot_k[0]))
    start = level(knot_k[0])
    for index in range(len(knot_t)):
        t0, k0 = knot_t[index], knot_k[index]
        t1 = knot_t[index + 1] if index + 1 < len(knot_t) else math.inf
        rise = gain * (knot_k[index + 1] - k0) / (t1 - t0) if t1 < math.inf else 0.0

        # The particular solution of a ramp lags its DC level by rise / rate
        base = level(k0) - rise / rate
        inside = (time >= t0) & (time <= t1)
        tau = time[inside] - t0
        volts[inside] = base + rise * tau + (start - base) * np.exp(-rate * tau)
        if t1 < math.inf:
            start = base + rise * (t1 - t0) + (start - base) * math.exp(-rate * (t1 - t0))
    return volts


def ramp_knots(rising):
    low, high = (0.0, 1.0) if rising else (1.0, 0.0)
    return [(0.0, low), (RAMP[0], low), (RAMP[1], high), (END, high)]


def step_knots(rising):
    low, high = (0.0, 1.0) if rising else (1.0, 0.0)
    return [(0.0, low), (1 * PS, high), (20 * NS, high)]


def ramp_times():
    """Fine rows about each corner of the ramp, where the derivative of the waveform bends."""
    parts = [np.arange(0.0, END + 10 * PS, 20 * PS)]
    for corner in RAMP:
        parts += [corner + np.arange(-40 * PS, 40 * PS, 0.5 * PS), corner + np.arange(40 * PS, 300 * PS, 2 * PS)]
    return np.unique(np.round(np.concatenate(parts), 16))


def linear_file(folder, knots_of, times, c_comp):
    """Driver linear_driver and receiver linear_receiver, written and read back."""
    edges = {}
    for edge, rising in (("rising", True), ("falling", False)):
        edges[edge] = [Waveform(R_FIXTURE, same(level), times,
                                *[response(times, knots_of(rising), level, R_FIXTURE, c_comp)] * 3)
                       for level in (0.0, VCC)]
    common = dict(voltage_range=same(VCC), temperature_range=same(25.0), corners=same("hand"))
    driver = Model("linear_driver", "3-state", same(c_comp), pulldown=straight(1), pullup=straight(-1),
                   gnd_clamp=None, power_clamp=None, rising=edges["rising"], falling=edges["falling"], **common)
    receiver = Model("linear_receiver", "Input", same(0.0), pulldown=None, pullup=None, gnd_clamp=None,
                     power_clamp=None, vinl=same(1.0), vinh=same(2.0), **common)
    path = Path(folder) / "linear.ibs"
    ibis.write(IbisFile("linear.ibs", "0.1", "erpadcurves test", [], "linear", "test input", "linear",
                        [driver, receiver]), path)
    return {model.name: model for model in ibis.read(path).models}


def built_path(name):
    """The file of the CI build, written or candidates, that holds the model at all three corners."""
    for path in (BUILT, CANDIDATES):
        if not path.is_file():
            pytest.fail(f"{path} is missing: build the models first (make models)")
        if any(each.name == name for each in ibis.read(path).models):
            return path
    pytest.fail(f"neither {BUILT} nor {CANDIDATES} holds model {name}")


def built(name):
    path = built_path(name)
    model = next(each for each in ibis.read(path).models if each.name == name)
    if model.corners.typ != CORNER:
        pytest.fail(f"{path} has no model {name} whose typ column is {CORNER}")
    return model


# ----------------------------------------------------------------------
# Lattice hand case
# ----------------------------------------------------------------------

def lattice(count, delay, swing, rs, z0, start):
    """Near and far ends of a step of swing V through RD and rs into an open line, by sample.

    The step is in full from sample 1, so a wave launched there reaches
    the far end delay samples later, and every reflection is a sum of
    delayed copies.
    """
    launched = swing * z0 / (RD + rs + z0)
    source = (RD + rs - z0) / (RD + rs + z0)
    n = np.arange(count)
    near, far = np.full(count, start), np.full(count, start)
    forward, backward = launched * (n >= 1), np.zeros(count)
    for trip in range(1, count // delay + 2):
        arrived = n >= 1 + 2 * trip * delay
        backward += launched * source ** (trip - 1) * arrived
        forward += launched * source ** trip * arrived
    for trip in range(count // delay + 2):
        far += 2 * launched * source ** trip * (n >= 1 + (2 * trip + 1) * delay)
    near += forward + backward + rs * (forward - backward) / z0
    return near, far


@pytest.mark.parametrize("rs", [0.0, 12.0])
@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_lattice_open_line(tmp_path, edge, rs):
    models = linear_file(tmp_path, step_knots, np.array([0.0, 1 * PS, 20 * NS]), 0.0)
    load = solver.Load(z0=90.0, td=1 * NS, rs=rs, far="open")
    result = solver.simulate(models["linear_driver"], models["linear_receiver"], "typ", edge, load, 12 * NS,
                               start=0.0)

    start, swing = (0.0, VCC) if edge == "rising" else (VCC, -VCC)
    near, far = lattice(result.time.size, 200, swing, rs, load.z0, start)
    assert result.time[1] == pytest.approx(5 * PS, rel=1e-12)
    assert np.max(np.abs(result.near - near)) <= 1e-3 * VCC
    assert np.max(np.abs(result.far - far)) <= 1e-3 * VCC

    # The lattice itself rings, so the case is not a plain step
    assert np.ptp(far[result.time > 2 * NS]) > 0.2 * VCC


# ----------------------------------------------------------------------
# K(t) and C_comp hand case
# ----------------------------------------------------------------------

def test_kt_hand_case(tmp_path):
    models = linear_file(tmp_path, ramp_knots, ramp_times(), C_HAND)
    driver, receiver = models["linear_driver"], models["linear_receiver"]

    # Ku and Kd against the ramp that defined the fixture waveforms
    for edge, rising in (("rising", True), ("falling", False)):
        found = solver.switching(driver, "typ", edge)
        ku = np.interp(found.time, *zip(*ramp_knots(rising)))
        assert np.max(np.abs(found.ku - ku)) <= 1e-3, edge
        assert np.max(np.abs(found.kd - (1 - ku))) <= 1e-3, edge

    # Near end of a line matched at its far end sees Rs + Z0 to Vt
    load = solver.Load(z0=50.0, td=1 * NS, rs=10.0, far="rt", rt=50.0, vt=1.0)
    result = solver.simulate(driver, receiver, "typ", "rising", load, 4 * NS)
    expected = response(result.time, ramp_knots(True), load.vt, load.rs + load.z0, C_HAND)
    swing = expected[-1] - expected[0]
    assert swing > 1.5
    assert np.max(np.abs(result.near - expected)) <= 1e-3 * swing


# Each planted fault changes only the C_comp term of the K solve
PLANTED = "Planted by tests/test_line_solver.py in a copy of erpadcurves; never applied to the product."
CCOMP_LINE = ("        sides.append((fixture - volts) / waveform.r_fixture - columns.clamps(volts) "
              "- columns.c_comp * slope)\n")
FAULT_EDITS = {
    "bergeron_ccomp_sign": (
        ["Deliberate test bug: the K solve adds the C_comp current of each fixture",
         "waveform where it must subtract it."],
        CCOMP_LINE,
        "        # Deliberate test bug: the C_comp current has the wrong sign.\n"
        + CCOMP_LINE.replace("- columns.c_comp * slope", "+ columns.c_comp * slope"),
    ),
    "bergeron_ccomp_double": (
        ["Deliberate test bug: the K solve counts twice the C_comp of the model."],
        CCOMP_LINE,
        "        # Deliberate test bug: C_comp is counted twice.\n"
        + CCOMP_LINE.replace("- columns.c_comp * slope", "- 2 * columns.c_comp * slope"),
    ),
}


def patch_text(name):
    header, old, new = FAULT_EDITS[name]
    relative = "erpadcurves/line/solver.py"
    source = (ROOT / relative).read_text()
    if source.count(old) != 1:
        raise RuntimeError(f"{name}: the C_comp line is not found once in {relative}")
    diff = difflib.unified_diff(source.splitlines(keepends=True), source.replace(old, new).splitlines(keepends=True),
                                f"a/{relative}", f"b/{relative}")
    return "\n".join(header + [PLANTED, ""]) + "\n" + "".join(diff)


def hand_case_in(root):
    """Exit code of test_kt_hand_case run on the erpadcurves package under root."""
    done = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--basetemp={root / 'pytest'}",
         f"{__file__}::test_kt_hand_case"],
        cwd=root, env={**os.environ, "PYTHONPATH": str(root)}, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def copied(folder):
    shutil.copytree(ROOT / "erpadcurves", folder / "erpadcurves", ignore=shutil.ignore_patterns("__pycache__"))
    return folder


@pytest.mark.parametrize("name", sorted(FAULT_EDITS))
def test_fault_patch_is_current_and_says_so(name):
    text = (FAULTS / f"{name}.patch").read_text()
    assert text == patch_text(name)
    assert "deliberate test bug" in text.splitlines()[0].lower()


@pytest.mark.parametrize("name", sorted(FAULT_EDITS))
def test_planted_ccomp_fault_fails_the_hand_case(tmp_path, name):
    root = copied(tmp_path)
    done = subprocess.run(["patch", "-p1", "--force", "-i", str(FAULTS / f"{name}.patch")], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout.lower() and "offset" not in done.stdout.lower()

    code, output = hand_case_in(root)
    assert code == 1 and "1 failed" in output, output


def test_unpatched_copy_passes_the_hand_case(tmp_path):
    code, output = hand_case_in(copied(tmp_path))
    assert code == 0 and "1 passed" in output, output


# ----------------------------------------------------------------------
# Fixture replay of the built models
# ----------------------------------------------------------------------

@pytest.mark.parametrize("edge", solver.EDGES)
@pytest.mark.parametrize("column", solver.COLUMNS)
@pytest.mark.parametrize("name", OUTPUTS)
def test_fixture_replay(name, column, edge):
    model = built(name)
    for waveform in solver.fixture_pair(model, column, edge):
        level = getattr(waveform.v_fixture, column)
        replay = solver.fixture(model, column, edge, waveform.r_fixture, level)
        ratio, where = vt.error_ratio(replay, (waveform.time, getattr(waveform, column)))
        assert ratio <= 1.0, f"{name} {column} {edge} into {level:g} V: {ratio:.3f}, {where}"


def test_fixture_replay_of_a_linear_driver(tmp_path):
    models = linear_file(tmp_path, ramp_knots, ramp_times(), C_HAND)
    time, volts = solver.fixture(models["linear_driver"], "typ", "rising", R_FIXTURE, VCC)
    expected = response(time, ramp_knots(True), VCC, R_FIXTURE, C_HAND)
    assert time[0] == 0.0 and time[-1] == pytest.approx(END)
    assert np.max(np.abs(volts - expected)) <= 1e-3 * np.ptp(expected)


def test_fixture_refuses_a_bad_resistance(tmp_path):
    models = linear_file(tmp_path, ramp_knots, ramp_times(), C_HAND)
    for r, v in ((0.0, 0.0), (-50.0, 0.0), (50.0, math.nan)):
        with pytest.raises(solver.LineError, match="fixture"):
            solver.fixture(models["linear_driver"], "typ", "rising", r, v)


# ----------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------

@pytest.mark.parametrize("td, count", [(1 * NS, 200), (0.7 * NS, 140), (1.001 * NS, 201), (4 * PS, 1), (5 * PS, 1),
                                       (5.0001 * PS, 2)])
def test_steps_in_a_delay(td, count):
    assert solver.steps_in(td) == count
    assert td / count <= solver.MAX_STEP * (1 + 1e-12)


@pytest.mark.parametrize("edge", solver.EDGES)
def test_halving_the_step_moves_no_crossing(edge):
    driver, receiver = built("gpiov2_strong"), built(RECEIVER)
    for name, load in solver.loads(driver.voltage_range.typ).items():
        runs = [solver.simulate(driver, receiver, "typ", edge, load, 20 * NS, step=step)
                for step in (solver.MAX_STEP, solver.MAX_STEP / 2)]
        level = solver.far_end(runs[0], edge).level
        found = [solver.crossing(run.time, run.far, level, solver.SENSES[edge]) for run in runs]
        assert abs(found[1] - found[0]) <= 0.2 * PS, f"{name} {edge}: {found}"
        extremes = [solver.peaks(run.time, run.far, found[0]) for run in runs]
        assert abs(extremes[1].maximum - extremes[0].maximum) <= 1e-3, f"{name} {edge}: {extremes}"
        assert abs(extremes[1].minimum - extremes[0].minimum) <= 1e-3, f"{name} {edge}: {extremes}"


def test_run_past_the_step_limit_fails(tmp_path, monkeypatch):
    models = linear_file(tmp_path, step_knots, np.array([0.0, 1 * PS, 20 * NS]), 0.0)
    load = solver.Load(z0=50.0, td=1 * NS, rs=0.0, far="open")
    monkeypatch.setattr(solver, "STEP_LIMIT", 400)
    run = solver.simulate(models["linear_driver"], models["linear_receiver"], "typ", "rising", load, 1 * NS)
    assert run.time.size == 401
    with pytest.raises(solver.LineError, match="more than 400"):
        solver.simulate(models["linear_driver"], models["linear_receiver"], "typ", "rising", load, 1.005 * NS)
    monkeypatch.setattr(solver, "STEP_LIMIT", 200)
    assert solver.fixture(models["linear_driver"], "typ", "rising", 50.0, 0.0, step=0.1 * NS)[0].size == 201
    monkeypatch.setattr(solver, "STEP_LIMIT", 199)
    with pytest.raises(solver.LineError, match="more than 199"):
        solver.fixture(models["linear_driver"], "typ", "rising", 50.0, 0.0, step=0.1 * NS)


def test_run_must_start_at_or_before_zero(tmp_path):
    models = linear_file(tmp_path, step_knots, np.array([0.0, 1 * PS, 20 * NS]), 0.0)
    load = solver.Load(z0=50.0, td=1 * NS, rs=0.0, far="open")
    for start, stop in ((1 * PS, 1 * NS), (-1 * NS, 0.0), (-1 * NS, math.inf)):
        with pytest.raises(solver.LineError, match="start at or before 0"):
            solver.simulate(models["linear_driver"], models["linear_receiver"], "typ", "rising", load, stop,
                              start=start)


# ----------------------------------------------------------------------
# DC state
# ----------------------------------------------------------------------

@pytest.mark.parametrize("far, expected", [
    (dict(far="open"), VCC),
    (dict(far="c", c=3e-12), VCC),
    (dict(far="rt", rt=100.0, vt=0.5), 0.5 + (VCC - 0.5) * 100.0 / (RD + 20.0 + 100.0)),
])
def test_dc_state_before_the_edge(tmp_path, far, expected):
    models = linear_file(tmp_path, step_knots, np.array([0.0, 1 * PS, 20 * NS]), 0.0)
    load = solver.Load(z0=65.0, td=1 * NS, rs=20.0, **far)
    result = solver.simulate(models["linear_driver"], models["linear_receiver"], "typ", "falling", load, 0.5 * NS)

    # Ku starts at 1 for a falling edge, so VCC drives through RD
    still = result.time <= 0
    assert np.ptp(result.far[still]) < 1e-9 and np.ptp(result.near[still]) < 1e-9
    # Ku and Kd come from waveforms printed to 7 digits
    assert result.far[0] == pytest.approx(expected, abs=1e-5)
    current = (result.far[0] - far["vt"]) / far["rt"] if "rt" in far else 0.0
    assert result.near[0] == pytest.approx(result.far[0] + load.rs * current, abs=1e-9)


def test_dc_state_of_the_built_models_holds_still():
    driver, receiver = built("gpiov2_strong"), built(RECEIVER)
    for load in solver.loads(driver.voltage_range.typ).values():
        result = solver.simulate(driver, receiver, "typ", "rising", load, 0.1 * NS)
        still = result.time <= 0
        assert np.ptp(result.far[still]) < 1e-6 and np.ptp(result.near[still]) < 1e-6


# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------

def test_switching_between_and_beyond_samples():
    table = solver.Switching(np.array([0.0, 1 * NS, 3 * NS]), np.array([0.1, 0.7, 0.95]),
                               np.array([0.85, 0.4, 0.05]))
    times = [-1 * NS, 0.0, 0.5 * NS, 2.5 * NS, 3 * NS, 7 * NS]
    ku, kd = table.at(times)
    np.testing.assert_allclose(ku, [0.1, 0.1, 0.4, 0.8875, 0.95, 0.95], rtol=1e-12)
    np.testing.assert_allclose(kd, [0.85, 0.85, 0.625, 0.1375, 0.05, 0.05], rtol=1e-12)


def pad_tables():
    """Four tables of different grids, no two corner values alike."""
    return solver.Tables(
        vcc=3.0, c_comp=1e-12,
        pulldown=(np.array([-1.0, 0.5, 2.0, 4.0]), np.array([-0.011, 0.017, 0.042, 0.057])),
        pullup=(np.array([-2.0, 0.0, 1.5, 5.0]), np.array([0.021, 0.0, -0.033, -0.049])),
        gnd_clamp=(np.array([-1.5, -0.6, 0.0, 6.0]), np.array([-0.27, -0.004, 0.0, 3e-6])),
        power_clamp=(np.array([-1.2, -0.5, 0.0, 3.5]), np.array([0.31, 0.006, 0.0, -2e-6])),
    )


def test_pad_currents_between_and_beyond_breakpoints():
    columns = pad_tables()
    currents = solver.PadCurrents(columns)
    volts = [-2.5, -1.3, -0.8, 0.2, 1.1, 2.6, 3.7, 4.2, 4.9, 5.7, 7.5]
    for ku, kd in ((0.3, 0.9), (1.2, -0.1)):
        expected = (ku * columns.current("pullup", volts) + kd * columns.current("pulldown", volts)
                    + columns.clamps(volts))
        found = [currents.current(value, ku, kd)[0] for value in volts]
        np.testing.assert_allclose(found, expected, rtol=1e-12, atol=1e-15)

    # Slopes past the pull-down's end, on the pull-up's Vcc-referenced axis,
    # in the grid's last interval and past every end
    assert currents.balance(4.5, 0.3, 0.9, 0.0, 0.0)[1] == pytest.approx(0.3 * 0.021 / 2.0 + 3e-6 / 6.0, rel=1e-9)
    assert currents.balance(5.9, 0.3, 0.9, 0.0, 0.0)[1] == pytest.approx(3e-6 / 6.0, rel=1e-9)
    assert currents.balance(9.0, 0.3, 0.9, 0.0, 0.0)[1] == 0.0
    assert currents.balance(-9.0, 0.3, 0.9, 0.25, 0.0)[1] == 0.25


# ----------------------------------------------------------------------
# Node solve and its limits
# ----------------------------------------------------------------------

def straight_line(volts, level, slope):
    return slope * (volts - level), slope


def flat_slope(volts, level):
    return volts - level, 0.0


@pytest.mark.parametrize("limit, passes", [(2, True), (1, False)])
def test_solve_limit(monkeypatch, limit, passes):
    monkeypatch.setattr(solver, "SOLVE_LIMIT", limit)
    if passes:
        assert solver.root(straight_line, (1.0, 1.0), 0.0, "test") == pytest.approx(1.0)
    else:
        with pytest.raises(solver.LineError, match="after 1 iterations"):
            solver.root(straight_line, (1.0, 1.0), 0.0, "test")


@pytest.mark.parametrize("limit, passes", [(7, True), (6, False)])
def test_bracket_limit(monkeypatch, limit, passes):
    # With no slope to follow, the reach from 0 V doubles from 0.1 V and
    # first passes 10 V on its seventh step, at 12.7 V
    monkeypatch.setattr(solver, "EXPANSION_LIMIT", limit)
    if passes:
        assert solver.root(flat_slope, (10.0,), 0.0, "test") == pytest.approx(10.0, abs=2 * solver.TOLERANCE)
    else:
        with pytest.raises(solver.LineError, match="no current balance within"):
            solver.root(flat_slope, (10.0,), 0.0, "test")


@pytest.mark.parametrize("level", [-4.0, 7.0])
def test_bisection_from_both_sides(level):
    assert solver.root(flat_slope, (level,), 0.0, "test") == pytest.approx(level, abs=2 * solver.TOLERANCE)


def test_balance_with_no_root_fails():
    with pytest.raises(solver.LineError, match="test: no current balance"):
        solver.root(lambda volts: (1.0, 0.0), (), 0.0, "test")


def test_newton_that_leaves_its_bracket_bisects():
    # An arctangent sends Newton far past the root from 3 V
    def curve(volts):
        return math.atan(volts - 0.4), 1 / (1 + (volts - 0.4) ** 2)

    assert solver.root(curve, (), 3.0, "test") == pytest.approx(0.4, abs=2 * solver.TOLERANCE)


# ----------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------

def test_configured_loads():
    found = solver.loads(3.3)
    assert sorted(found) == ["L1", "L2", "L3", "L4", "L5", "L6"]
    assert found["L1"] == solver.Load(65, 1.0e-9, 0, "open")
    assert found["L2"] == solver.Load(40, 0.5e-9, 15, "open")
    assert found["L3"] == solver.Load(75, 2.0e-9, 33, "open")
    assert found["L4"] == solver.Load(65, 1.0e-9, 0, "rt", rt=100.0, vt=1.65)
    assert found["L5"] == solver.Load(40, 1.5e-9, 0, "rt", rt=60.0, vt=0.0)
    assert (found["L6"].z0, found["L6"].td, found["L6"].rs, found["L6"].far) == (75, 0.7e-9, 22, "c")
    assert found["L6"].c == pytest.approx(3e-12, rel=1e-12)
    assert solver.loads(3.0)["L4"].vt == 1.5


@pytest.mark.parametrize("text, expected", [
    ("open", {"far": "open"}),
    ("rt=100,vt=1.65", {"far": "rt", "rt": 100.0, "vt": 1.65}),
    (" vt = vcc/2 , rt = 100Ohm ", {"far": "rt", "rt": 100.0, "vt": 1.8}),
    ("rt=60,vt=vcc", {"far": "rt", "rt": 60.0, "vt": 3.6}),
    ("c=3p", {"far": "c", "c": 3e-12}),
    ("c=3pF", {"far": "c", "c": 3e-12}),
])
def test_parse_far(text, expected):
    assert solver.parse_far(text, vcc=3.6) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["", "   ", None, "short", "rt=100", "vt=1", "c=0", "c=-1p", "rt=-5,vt=0",
                                  "rt=0,vt=0", "open,c=1p", "c=3p,c=4p", "c=3p,rt=50,vt=0", "x=1", "rt=abc,vt=0",
                                  "rt=100,vt=vcc*2", "rt=100,vt=vcc/0", "rt=100,vt=", "rt=100,,vt=1"])
def test_garbled_far_fails(text):
    with pytest.raises(solver.LineError):
        solver.parse_far(text, vcc=3.3)


def test_far_against_vcc_needs_vcc():
    with pytest.raises(solver.LineError, match="needs the column's Vcc"):
        solver.parse_far("rt=100,vt=vcc/2")


@pytest.mark.parametrize("values", [
    dict(z0=0.0, td=1e-9, rs=0.0, far="open"),
    dict(z0=50.0, td=0.0, rs=0.0, far="open"),
    dict(z0=50.0, td=math.inf, rs=0.0, far="open"),
    dict(z0=50.0, td=1e-9, rs=-1.0, far="open"),
    dict(z0="50", td=1e-9, rs=0.0, far="open"),
    dict(z0=50.0, td=1e-9, rs=0.0, far="short"),
    dict(z0=50.0, td=1e-9, rs=0.0, far="open", c=1e-12),
    dict(z0=50.0, td=1e-9, rs=0.0, far="rt", rt=50.0),
    dict(z0=50.0, td=1e-9, rs=0.0, far="rt", rt=50.0, vt=math.nan),
])
def test_bad_load_fails(values):
    with pytest.raises(solver.LineError):
        solver.Load(**values)


@pytest.mark.parametrize("name, message", [
    ("missing_td.toml", "exactly far, rs_ohm, td_s, z0_ohm"),
    ("extra_key.toml", "exactly far, rs_ohm, td_s, z0_ohm"),
    ("bad_far.toml", "load L2: a far end rt takes rt, vt, not rt"),
    ("negative_z0.toml", "load L1: load z0"),
    ("no_loads.toml", "has no \\[line.loads\\]"),
    ("not_toml.toml", "not_toml.toml"),
    ("absent.toml", "absent.toml"),
])
def test_garbled_load_file_fails(name, message):
    with pytest.raises(solver.LineError, match=message):
        solver.loads(3.3, CASES / name)


# ----------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------

RAMP_T = [0.0, 1.0, 2.0, 3.0]
RAMP_V = [0.0, 1.0, 2.0, 3.0]


@pytest.mark.parametrize("level, expected", [(1e-9, 1e-9), (1.5, 1.5), (2.0, 2.0), (2.5, 2.5), (3.0, 3.0)])
def test_crossing_in_every_interval(level, expected):
    assert solver.crossing(RAMP_T, RAMP_V, level, 1) == pytest.approx(expected, rel=1e-12)
    falling = [3.0 - value for value in RAMP_V]
    assert solver.crossing(RAMP_T, falling, 3.0 - level, -1) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("level", [0.0, 3.0 + 1e-9, -1.0])
def test_level_never_passed_fails(level):
    with pytest.raises(solver.LineError, match="never crosses"):
        solver.crossing(RAMP_T, RAMP_V, level, 1)


def test_crossing_counts_only_its_own_direction():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    volts = [3.3, 3.36, 3.3, 2.0, 0.0]
    assert solver.crossing(time, volts, 3.33, -1) == pytest.approx(1.5)
    assert solver.crossing(time, volts, 3.33, 1) == pytest.approx(0.5)


@pytest.mark.parametrize("after, expected", [(1.5, 1.5), (1.5 + 1e-9, 5.5), (None, 1.5)])
def test_crossing_after(after, expected):
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    volts = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0]
    assert solver.crossing(time, volts, 0.5, 1, after=after) == pytest.approx(expected)


def test_crossing_after_the_last_fails():
    with pytest.raises(solver.LineError, match="after 2.6"):
        solver.crossing(RAMP_T, RAMP_V, 2.5, 1, after=2.6)


@pytest.mark.parametrize("time, volts", [
    ([0.0, 1.0], [0.0]),
    ([0.0], [0.0]),
    ([], []),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0]),
    ([0.0, 1.0, 2.0], ["0", "x", "2"]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
])
def test_garbled_waveform_fails(time, volts):
    for figure in (lambda: solver.crossing(time, volts, 0.5, 1), lambda: solver.peaks(time, volts, 0.0),
                   lambda: solver.departure(time, volts, 0.01, 3.3, 1)):
        with pytest.raises(solver.LineError):
            figure()


@pytest.mark.parametrize("sense", [0, 2, "rising", None, 1.5])
def test_bad_sense_fails(sense):
    with pytest.raises(solver.LineError, match="sense"):
        solver.crossing(RAMP_T, RAMP_V, 1.5, sense)


def test_departure_of_a_falling_pad_that_first_rises():
    # The pad rises by 60 mV before it falls, as pre-driver coupling makes it
    time = np.array([0.0, 0.81, 1.5, 2.0, 3.0]) * NS
    volts = [3.3, 3.36, 3.3, 3.2, 0.5]
    found = solver.departure(time, volts, 0.01, 3.3, -1)
    assert found == pytest.approx(1.5 * NS + 0.033 / 0.1 * 0.5 * NS)
    assert solver.departure(time, volts, 0.01, 3.3, 1) < 0.81 * NS


@pytest.mark.parametrize("rise, moved", [(0.033 - 1e-6, False), (0.033 + 1e-6, True)])
def test_departure_just_short_and_past(rise, moved):
    time, volts = [0.0, 1.0, 2.0], [1.0, 1.0 + rise, 1.0]
    if moved:
        assert solver.departure(time, volts, 0.01, 3.3, 1) < 1.0
    else:
        with pytest.raises(solver.LineError, match="never crosses"):
            solver.departure(time, volts, 0.01, 3.3, 1)


@pytest.mark.parametrize("fraction, vcc", [(0.0, 3.3), (1.0, 3.3), (-0.01, 3.3), (0.01, 0.0), (0.01, -3.3)])
def test_bad_departure_share_fails(fraction, vcc):
    with pytest.raises(solver.LineError, match="departure"):
        solver.departure(RAMP_T, RAMP_V, fraction, vcc, 1)


@pytest.mark.parametrize("volts, expected", [
    ([0.0, 3.4, 3.1, 3.3, 3.2], (3.4, 1.0, 3.1, 2.0)),
    ([0.0, 3.1, 3.4, 3.3, 3.2], (3.4, 2.0, 3.1, 1.0)),
    ([0.0, 3.2, 3.2, 3.1, 3.1], (3.2, 1.0, 3.1, 3.0)),
    ([0.0, 3.1, 3.2, 3.25, 3.3], (3.3, 4.0, 3.1, 1.0)),
])
def test_peaks_in_both_orders(volts, expected):
    assert tuple(solver.peaks([0.0, 1.0, 2.0, 3.0, 4.0], volts, 1.0)) == expected


PEAK_T = [0.0, 1.0, 2.0, 3.0, 4.0]
PEAK_V = [0.0, 3.4, 3.1, 3.3, 3.2]


@pytest.mark.parametrize("after, expected", [
    (0.0, (3.4, 1.0, 0.0, 0.0)),
    (0.5, (3.4, 1.0, 1.7, 0.5)),
    (1.5, (3.3, 3.0, 3.1, 2.0)),
    (2.5, (3.3, 3.0, 3.2, 2.5)),
    (4.0, (3.2, 4.0, 3.2, 4.0)),
])
def test_peaks_between_samples(after, expected):
    assert tuple(solver.peaks(PEAK_T, PEAK_V, after)) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("after", [4.0 + 1e-9, -1e-9, math.nan, math.inf])
def test_peaks_outside_the_waveform_fail(after):
    with pytest.raises(solver.LineError, match="no samples after"):
        solver.peaks(PEAK_T, PEAK_V, after)


def test_far_end_level_and_peaks():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    result = solver.Result(time, np.zeros(6), np.array([0.2, 0.2, 2.0, 3.5, 2.8, 3.0]))
    found = solver.far_end(result, "rising")
    assert found.level == pytest.approx(1.6)
    assert found.crossing == pytest.approx(1.0 + 1.4 / 1.8)
    assert (found.maximum, found.minimum) == pytest.approx((3.5, 1.6), rel=1e-12)
    with pytest.raises(solver.LineError, match="no falling edge"):
        solver.far_end(result, "falling")
    with pytest.raises(solver.LineError, match="unknown edge"):
        solver.far_end(result, "up")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def test_line_command(tmp_path, capsys):
    built("gpiov2_strong")
    code = cli.main(["--build", str(tmp_path), "line", str(built_path("gpiov2_strong")), "--model", "gpiov2_strong",
                     "--column", "typ",
                     "--edge", "falling", "--z0", "65", "--td", "1n", "--rs", "0", "--far", "open", "--stop", "12n"])
    printed = capsys.readouterr().out
    assert code == 0, printed
    assert "far-end 50 % crossing" in printed and "maximum" in printed and "minimum" in printed

    table = tmp_path / "line" / "gpiov2_strong_typ_falling_z65_td1000p_rs0_open.csv"
    rows = np.loadtxt(table, delimiter=",", skiprows=1)
    assert table.read_text().splitlines()[0] == "time_s,near_v,far_v"
    assert rows[0, 0] == pytest.approx(-1 * NS) and rows[-1, 0] == pytest.approx(12 * NS)
    assert table.with_suffix(".png").stat().st_size > 0
    crossing = solver.far_end(solver.Result(*rows.T), "falling").crossing
    assert f"{crossing * 1e9:.4f} ns" in printed


@pytest.mark.parametrize("options, message", [
    (["--model", "gpiov2_strong", "--far", "rt=100"], "far end"),
    (["--model", "gpiov2_nothing", "--far", "open"], "no model gpiov2_nothing"),
    (["--model", "gpiov2_in_pullup", "--far", "open"], "needs \\[Pulldown\\] and \\[Pullup\\]"),
])
def test_line_command_refuses(tmp_path, capsys, options, message):
    built("gpiov2_strong")
    code = cli.main(["--build", str(tmp_path), "line", str(built_path("gpiov2_strong")), "--column", "typ",
                     "--edge", "rising",
                     "--z0", "65", "--td", "1n", "--stop", "2n", *options])
    assert code == 1
    assert re.search(message, capsys.readouterr().err)


if __name__ == "__main__":
    for fault in FAULT_EDITS:
        (FAULTS / f"{fault}.patch").write_text(patch_text(fault))
        print(f"wrote tests/faults/{fault}.patch")
