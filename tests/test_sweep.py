# ----------------------------------------------------------------------
# test_sweep.py    Ramp lattice, legs and resampling
# ----------------------------------------------------------------------

import numpy as np
import pytest

from erpadcurves import sweep
from erpadcurves.ngspice import SpiceError

VDDIO = 3.3
GRID = sweep.grid_mv(VDDIO)
HOLDS = set(sweep.hold_points_mv(VDDIO, GRID))
RAMP = sweep.legs(VDDIO, HOLDS)

# Current drop over each pause, A, with both signs
DROPS = dict(zip(sorted(HOLDS), [4e-6, -3e-6, 7e-6, -5e-6, 2e-6]))


def static(volts):
    """Pad current, A, rising with the pad voltage so that every value differs."""
    return 1e-4 * volts ** 3 + 5e-4 * volts + 1e-5


def pauses(leg):
    return [(leg.times[index], leg.times[index + 1], leg.volts[index])
            for index in range(1, len(leg.times) - 1) if leg.volts[index] == leg.volts[index + 1]]


def raw_of(leg, spacing=0.7, gap=0.0):
    """Samples of one leg, current into the pad falling by DROPS over each pause."""
    samples = np.arange(0.0, leg.times[-1], spacing * leg.step)
    samples = samples[samples < leg.times[-1] - gap * leg.step]
    time = np.unique(np.concatenate([leg.times, samples]))
    pad = np.interp(time, leg.times, leg.volts)
    current = static(pad)
    for start, end, volts in pauses(leg):
        inside = (time >= start) & (time <= end)
        current[inside] -= DROPS[int(round(volts * 1000))] * (time[inside] - start) / (end - start)
    return {"time": time, "v(pad)": pad, "i(vpad)": -current, "i(vvddio)": 0.25 * current}


def raws_of(ramp, gap=0.0):
    return [raw_of(leg, gap=gap if leg is ramp[-1] else 0.0) for leg in ramp]


# ----------------------------------------------------------------------
# Zones and lattice
# ----------------------------------------------------------------------

# Knee ranges to be swept at 2 mV by the architecture, from 0 V and from VDDIO
KNEE_LOW_MV = (-1200, -200)
KNEE_HIGH_MV = (200, 1200)


@pytest.mark.parametrize("vddio", [3.0, 3.3, 3.6])
def test_zones_alternate(vddio):
    zones = sweep.zones_mv(vddio)
    vcc = round(vddio * 1000)

    assert [step for _, _, step in zones] == [20, 2, 20, 2, 20]
    assert zones[0][0] == -4200 and zones[-1][1] == 7200
    assert all(zones[index][1] == zones[index + 1][0] for index in range(4))
    assert zones[1][1] < 0 and vcc < zones[3][0]


@pytest.mark.parametrize("vddio", [3.0, 3.3, 3.6])
def test_fine_zones_cover_architecture_knees(vddio):
    zones = sweep.zones_mv(vddio)
    grid = set(sweep.grid_mv(vddio).tolist())
    vcc = round(vddio * 1000)

    assert zones[1][0] <= KNEE_LOW_MV[0] and zones[1][1] >= KNEE_LOW_MV[1]
    assert zones[3][0] <= vcc + KNEE_HIGH_MV[0] and zones[3][1] >= vcc + KNEE_HIGH_MV[1]
    assert set(range(KNEE_LOW_MV[0], KNEE_LOW_MV[1] + 1, 2)) <= grid
    assert set(range(vcc + KNEE_HIGH_MV[0], vcc + KNEE_HIGH_MV[1] + 1, 2)) <= grid


def test_upper_knee_follows_vddio():
    low, typical, high = (sweep.zones_mv(vddio) for vddio in (3.0, 3.3, 3.6))

    assert low[1] == typical[1] == high[1]
    assert (low[3][0] + 300, low[3][1] + 300) == typical[3][:2]
    assert (typical[3][0] + 300, typical[3][1] + 300) == high[3][:2]


@pytest.mark.parametrize("vddio", [3.0, 3.3, 3.6])
def test_grid_steps_by_zone(vddio):
    grid = sweep.grid_mv(vddio)

    assert grid[0] == sweep.START_MV and grid[-1] == sweep.STOP_MV
    assert np.all(np.diff(grid) > 0)
    for first, last, step in sweep.zones_mv(vddio):
        points = grid[(grid >= first) & (grid <= last)]
        steps = np.diff(points)
        assert points[0] == first and points[-1] == last
        assert np.all(steps[:-1] == step) and 0 < steps[-1] <= step


@pytest.mark.parametrize("vddio", [3.31, 3.302, 3.298])
def test_vddio_off_lattice(vddio):
    with pytest.raises(ValueError, match="lattice"):
        sweep.zones_mv(vddio)
    with pytest.raises(ValueError, match="lattice"):
        sweep.grid_mv(vddio)


def test_offset_and_bounds():
    bounds = (-3307, 6607)
    zones = sweep.zones_mv(3.3)
    shifted = sweep.zones_mv(3.3, 7, bounds)
    grid = sweep.grid_mv(3.3, 7, bounds)
    distance = np.min(abs(grid[:, None] - GRID[None, :]), axis=1)

    assert shifted[0] == (-3307, zones[0][1] + 7, 20)
    assert shifted[1:-1] == [(first + 7, last + 7, step) for first, last, step in zones[1:-1]]
    assert shifted[-1] == (zones[-1][0] + 7, 6607, 20)
    assert grid[0] == bounds[0] and grid[-1] == bounds[1]
    assert np.all(np.diff(grid) > 0) and np.max(np.diff(grid)) == 20
    assert np.all(distance >= 1)
    coarse = np.zeros(grid.size, dtype=bool)
    for first, last, step in shifted:
        if step == 20:
            coarse |= (grid > first) & (grid < last)
    assert np.all(distance[coarse] == 7)


def test_bounds_drop_outer_zones():
    zones = sweep.zones_mv(3.3)
    bounds = (zones[1][0] + 200, zones[3][1] - 200)

    assert sweep.zones_mv(3.3, 0, bounds) == [(bounds[0], zones[1][1], 2), zones[2], (zones[3][0], bounds[1], 2)]
    assert sweep.grid_mv(3.3, 0, bounds)[[0, -1]].tolist() == list(bounds)


# ----------------------------------------------------------------------
# Legs
# ----------------------------------------------------------------------

def check_legs(ramp, zones, holds, rate, descending):
    sign = -1 if descending else 1
    assert len(ramp) == len(zones)
    paused = []
    for leg, (first, last, step) in zip(ramp, zones[::-1] if descending else zones):
        start, end = (last, first) if descending else (first, last)
        assert leg.volts[0] == pytest.approx(start / 1000) and leg.volts[-1] == pytest.approx(end / 1000)
        assert leg.step == pytest.approx(step / 1000 / rate, rel=1e-12)
        assert np.all(np.diff(leg.times) > 0)
        assert leg.times[1] - leg.times[0] == pytest.approx(sweep.HOLD_S)
        assert leg.volts[1] == leg.volts[0]
        assert np.all(sign * np.diff(leg.volts) >= 0)
        for begin, finish, volts in pauses(leg):
            assert finish - begin == pytest.approx(sweep.HOLD_S)
            paused.append(int(round(volts * 1000)))
    assert sorted(paused) == sorted(holds)


def test_legs_rise_through_each_zone():
    check_legs(RAMP, sweep.zones_mv(VDDIO), HOLDS, sweep.RATE_V_PER_S, False)


def test_legs_descend_through_each_zone():
    ramp = sweep.legs(VDDIO, HOLDS, rate=0.3e6, descending=True)

    assert ramp[0].volts[0] == pytest.approx(7.2) and ramp[-1].volts[-1] == pytest.approx(-4.2)
    check_legs(ramp, sweep.zones_mv(VDDIO), HOLDS, 0.3e6, True)


def test_legs_without_holds_only_start_pause():
    ramp = sweep.legs(VDDIO)

    assert all(len(leg.times) == 3 for leg in ramp)
    check_legs(ramp, sweep.zones_mv(VDDIO), set(), sweep.RATE_V_PER_S, False)


def check_rate(ramp, rate, descending):
    for leg in ramp:
        slopes = np.diff(leg.volts) / np.diff(leg.times)
        moving = np.diff(leg.volts) != 0
        np.testing.assert_allclose(slopes[moving], (-1 if descending else 1) * rate, rtol=1e-9)


@pytest.mark.parametrize("descending", [False, True])
def test_ramp_rate_on_whole_steps(descending):
    # The top bound sits on a whole coarse step above the upper knee
    ramp = sweep.legs(VDDIO, HOLDS, descending=descending, bounds_mv=(sweep.START_MV, 7190))

    check_rate(ramp, sweep.RATE_V_PER_S, descending)


@pytest.mark.parametrize("descending", [False, True])
def test_ramp_rate(descending):
    check_rate(sweep.legs(VDDIO, HOLDS, descending=descending), sweep.RATE_V_PER_S, descending)


def test_offset_legs_span_their_zones():
    bounds = (-3307, 6607)
    zones = sweep.zones_mv(VDDIO, 7, bounds)
    ramp = sweep.legs(VDDIO, descending=True, offset_mv=7, bounds_mv=bounds)

    for leg, (first, last, _) in zip(ramp, zones[::-1]):
        assert leg.volts[[0, -1]] == pytest.approx([last / 1000, first / 1000])


# ----------------------------------------------------------------------
# Resampling onto the lattice
# ----------------------------------------------------------------------

def test_on_lattice_recovers_current():
    raws = raws_of(RAMP, gap=2.5)
    samples = sweep.on_lattice(raws, GRID, RAMP)
    volts = GRID / 1000

    # The last leg has no samples over its final 2.5 lattice steps
    before, after = raws[-1]["v(pad)"][-2], raws[-1]["v(pad)"][-1]
    last = (volts > before) & (volts < after)
    assert last.sum() >= 2

    current = -samples["i(vpad)"]
    np.testing.assert_array_equal(samples["v(pad)"], volts)
    np.testing.assert_allclose(current[~last], static(volts[~last]), rtol=0, atol=2e-7)
    line = static(before) + (static(after) - static(before)) * (volts[last] - before) / (after - before)
    np.testing.assert_allclose(current[last], line, rtol=1e-12)
    np.testing.assert_allclose(samples["i(vvddio)"], 0.25 * current, rtol=1e-12)


def test_on_lattice_keeps_arrival_at_pauses():
    samples = sweep.on_lattice(raws_of(RAMP), GRID, RAMP)

    for hold in HOLDS:
        index = int(np.flatnonzero(GRID == hold)[0])
        assert -samples["i(vpad)"][index] == pytest.approx(static(hold / 1000), rel=1e-12)


def test_on_lattice_descending():
    ramp = sweep.legs(VDDIO, HOLDS, descending=True)
    samples = sweep.on_lattice(raws_of(ramp), GRID, ramp)

    np.testing.assert_allclose(-samples["i(vpad)"], static(GRID / 1000), rtol=0, atol=2e-7)


@pytest.mark.parametrize("error, fails", [(0.9e-6, False), (1.1e-6, True), (-1.1e-6, True)])
def test_on_lattice_departure_limit(error, fails):
    raws = raws_of(RAMP)
    raws[2]["v(pad)"][40] += error

    if fails:
        with pytest.raises(SpiceError, match="departs"):
            sweep.on_lattice(raws, GRID, RAMP)
    else:
        sweep.on_lattice(raws, GRID, RAMP)


def test_on_lattice_pad_stepping_back_departs():
    raws = raws_of(RAMP)
    raws[2]["v(pad)"][40] = raws[2]["v(pad)"][38]

    with pytest.raises(SpiceError, match="departs"):
        sweep.on_lattice(raws, GRID, RAMP)


def reorder(raw, order):
    return {name: values[order] for name, values in raw.items()}


def test_on_lattice_turning_back():
    raws = raws_of(RAMP)
    order = np.arange(len(raws[2]["time"]))
    order[40:45] = [40, 43, 41, 42, 44]
    raws[2] = reorder(raws[2], order)

    with pytest.raises(SpiceError, match="turns back"):
        sweep.on_lattice(raws, GRID, RAMP)


def test_on_lattice_single_step_back():
    raws = raws_of(RAMP)
    order = np.arange(len(raws[2]["time"]))
    order[40:42] = [41, 40]
    raws[2] = reorder(raws[2], order)

    with pytest.raises(SpiceError):
        sweep.on_lattice(raws, GRID, RAMP)


@pytest.mark.parametrize("grid", [np.append(GRID, 7201), np.insert(GRID, 0, -4201)])
def test_on_lattice_grid_past_ramp(grid):
    with pytest.raises(SpiceError, match="span"):
        sweep.on_lattice(raws_of(RAMP), grid, RAMP)


def test_on_lattice_missing_last_leg():
    with pytest.raises(SpiceError, match="span"):
        sweep.on_lattice(raws_of(RAMP)[:-1], GRID, RAMP)


# ----------------------------------------------------------------------
# Displacement at pauses
# ----------------------------------------------------------------------

def test_hold_displacement_with_sign():
    found = sweep.hold_displacement(raws_of(RAMP), RAMP)

    assert sorted(found) == sorted(f"{hold / 1000:g}" for hold in DROPS)
    for hold, drop in DROPS.items():
        assert found[f"{hold / 1000:g}"] == pytest.approx(drop, rel=1e-6)


# ----------------------------------------------------------------------
# C_comp
# ----------------------------------------------------------------------

def ccomp_raw(capacitance, top=VDDIO, bottom=0.0):
    ramp = sweep.CCOMP_RAMP_S
    time = np.linspace(0.0, 6 * ramp, 6001)
    volts = np.interp(time, [0, ramp, 2 * ramp, 6 * ramp], [bottom, bottom, top, top])
    current = capacitance * np.gradient(volts, time) + static(volts)
    return {"time": time, "v(pad)": volts, "i(vpad)": -current}


@pytest.mark.parametrize("capacitance", [1e-12, 2e-12])
def test_ccomp_removes_static_current(capacitance):
    found = sweep.ccomp(ccomp_raw(capacitance), GRID / 1000, static(GRID / 1000), VDDIO)

    assert found == pytest.approx(capacitance, rel=0.005)


def test_ccomp_static_current_matters():
    # Without the subtraction the static charge alone would read as several pF
    found = sweep.ccomp(ccomp_raw(1e-12), GRID / 1000, np.zeros(GRID.size), VDDIO)

    assert found > 2e-12


@pytest.mark.parametrize("top, bottom", [(3.0, 0.0), (VDDIO + 2e-6, 0.0), (VDDIO, 2e-6), (VDDIO, -0.1)])
def test_ccomp_ramp_short_of_vddio(top, bottom):
    with pytest.raises(SpiceError, match="span"):
        sweep.ccomp(ccomp_raw(1e-12, top, bottom), GRID / 1000, static(GRID / 1000), VDDIO)
