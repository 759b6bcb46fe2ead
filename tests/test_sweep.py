# ----------------------------------------------------------------------
# test_sweep.py    Ramp lattice, ramp, resampling and session deck
# ----------------------------------------------------------------------

import re

import numpy as np
import pytest

from erpadcurves import netlist, ngspice, pad, sweep
from erpadcurves.ngspice import SpiceError

VDDIO = 3.3
GRID  = sweep.grid_mv(VDDIO)
HOLDS = set(sweep.hold_points_mv(VDDIO, GRID))
LEG   = sweep.ramp(VDDIO, HOLDS)

# Stretches of the architecture, mV, the upper two from VDDIO
STEPS_MV        = [40, 4, 20, 4, 20, 40]
KNEE_LOW_MV     = (-1200, -200)
KNEE_HIGH_MV    = (200, 1200)
SHOULDER_MV     = 1600
FASTEST_V_PER_S = 0.01e6

# Current drop over each pause, A, with both signs
DROPS = dict(zip(sorted(HOLDS), [4e-6, -3e-6, 7e-6, -5e-6, 2e-6]))


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def static(volts):
    """Pad current, A, rising with the pad voltage so that every value differs."""
    return 1e-4 * volts ** 3 + 5e-4 * volts + 1e-5


def pauses(leg):
    return [(leg.times[index], leg.times[index + 1], leg.volts[index])
            for index in range(1, len(leg.times) - 1) if leg.volts[index] == leg.volts[index + 1]]


def raw_of(leg, spacing=0.7, gap=0.0, stop=None):
    """Samples of one ramp up to stop, current into the pad falling by DROPS over each pause."""
    stop = leg.times[-1] if stop is None else stop
    samples = np.arange(0.0, stop, spacing * leg.step)
    samples = samples[samples < leg.times[-1] - gap * leg.step]
    time = np.unique(np.concatenate([leg.times[leg.times < stop], samples, [stop]]))
    pad_volts = np.interp(time, leg.times, leg.volts)
    current = static(pad_volts)
    for start, end, volts in pauses(leg):
        inside = (time >= start) & (time <= end)
        current[inside] -= DROPS.get(int(round(volts * 1000)), 0.0) * (time[inside] - start) / (end - start)
    return {"time": time, "v(pad)": pad_volts, "i(vpad)": -current, "i(vvddio)": 0.25 * current}


def reorder(raw, order):
    return {name: values[order] for name, values in raw.items()}


def step_at(zones, volts_mv):
    for first, last, step in zones:
        if first <= volts_mv <= last:
            return step
    raise AssertionError(f"{volts_mv} mV lies in no stretch")


# ----------------------------------------------------------------------
# Zones and lattice
# ----------------------------------------------------------------------

@pytest.mark.parametrize("vddio", [3.0, 3.3, 3.6])
def test_zones_alternate(vddio):
    zones = sweep.zones_mv(vddio)
    vcc = round(vddio * 1000)

    assert [step for _, _, step in zones] == STEPS_MV
    assert zones[0][0] == -4200 and zones[-1][1] == 7200
    assert all(zones[index][1] == zones[index + 1][0] for index in range(len(zones) - 1))
    assert zones[1][:2] == KNEE_LOW_MV
    assert zones[3][:2] == (vcc + KNEE_HIGH_MV[0], vcc + KNEE_HIGH_MV[1])
    assert zones[4][:2] == (vcc + KNEE_HIGH_MV[1], vcc + SHOULDER_MV)


@pytest.mark.parametrize("vddio", [3.0, 3.3, 3.6])
def test_fine_zones_cover_architecture_knees(vddio):
    grid = set(sweep.grid_mv(vddio).tolist())
    vcc = round(vddio * 1000)

    assert set(range(KNEE_LOW_MV[0], KNEE_LOW_MV[1] + 1, 4)) <= grid
    assert set(range(vcc + KNEE_HIGH_MV[0], vcc + KNEE_HIGH_MV[1] + 1, 4)) <= grid
    assert set(range(vcc + KNEE_HIGH_MV[1], vcc + SHOULDER_MV + 1, 20)) <= grid


def test_upper_knee_and_shoulder_follow_vddio():
    low, typical, high = (sweep.zones_mv(vddio) for vddio in (3.0, 3.3, 3.6))

    assert low[:2] == typical[:2] == high[:2]
    assert low[2][0] == typical[2][0] == high[2][0]
    for lower, upper in ((low, typical), (typical, high)):
        assert upper[2][1] == lower[2][1] + 300
        assert upper[3][:2] == (lower[3][0] + 300, lower[3][1] + 300)
        assert upper[4][:2] == (lower[4][0] + 300, lower[4][1] + 300)
        assert upper[5] == (lower[5][0] + 300, 7200, 40)


@pytest.mark.parametrize("vddio, last", [(5.58, (7180, 7200, 40)), (5.60, (6800, 7200, 20)),
                                          (5.62, (6820, 7200, 20))])
def test_shoulder_stops_at_the_end_of_the_sweep(vddio, last):
    zones = sweep.zones_mv(vddio)

    assert zones[-1] == last
    assert len(zones) == (6 if last[2] == 40 else 5)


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


def test_grid_ends_on_a_partial_outer_step():
    # 2300 mV from the shoulder at 3.3 V is 57.5 outer steps
    grid = sweep.grid_mv(3.3)

    assert grid[-3:].tolist() == [7140, 7180, 7200]


@pytest.mark.parametrize("vddio", [3.31, 3.302, 3.298, 3.29])
def test_vddio_off_lattice(vddio):
    with pytest.raises(ValueError, match="lattice"):
        sweep.zones_mv(vddio)
    with pytest.raises(ValueError, match="lattice"):
        sweep.grid_mv(vddio)


@pytest.mark.parametrize("vddio", [3.28, 3.32])
def test_vddio_on_neighbouring_lattice_points(vddio):
    assert [step for _, _, step in sweep.zones_mv(vddio)] == STEPS_MV


def test_offset_and_bounds():
    # Offset and bounds of the sign-off bench
    bounds = (-3307, 6607)
    zones = sweep.zones_mv(3.3)
    shifted = sweep.zones_mv(3.3, 7, bounds)
    grid = sweep.grid_mv(3.3, 7, bounds)
    distance = np.min(abs(grid[:, None] - GRID[None, :]), axis=1)

    assert shifted[0] == (-3307, zones[0][1] + 7, 40)
    assert shifted[1:-1] == [(first + 7, last + 7, step) for first, last, step in zones[1:-1]]
    assert shifted[-1] == (zones[-1][0] + 7, 6607, 40)
    assert grid[0] == bounds[0] and grid[-1] == bounds[1]
    assert np.all(np.diff(grid) > 0) and np.max(np.diff(grid)) == 40
    assert np.all(distance >= 1)

    # Coarse stretches that start on a shifted edge keep their points 7 mV off
    for first, last, step in shifted[1:]:
        if step >= 20:
            assert np.all(distance[(grid > first) & (grid < last)] == 7)


def test_bounds_drop_outer_zones():
    zones = sweep.zones_mv(3.3)
    bounds = (zones[1][0] + 200, zones[3][1] - 200)

    assert sweep.zones_mv(3.3, 0, bounds) == [(bounds[0], zones[1][1], 4), zones[2], (zones[3][0], bounds[1], 4)]
    assert sweep.grid_mv(3.3, 0, bounds)[[0, -1]].tolist() == list(bounds)


@pytest.mark.parametrize("bounds, first, last", [
    ((-1200, 4900), (-1200, -200, 4), (4500, 4900, 20)),
    ((-1201, 4901), (-1201, -1200, 40), (4900, 4901, 40)),
])
def test_bounds_at_the_outer_edges(bounds, first, last):
    zones = sweep.zones_mv(3.3, 0, bounds)

    assert zones[0] == first and zones[-1] == last
    assert len(zones) == (6 if first[2] == 40 else 4)


# ----------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------

def check_ramp(leg, zones, holds, rate, descending):
    sign = -1 if descending else 1
    start, end = (zones[-1][1], zones[0][0]) if descending else (zones[0][0], zones[-1][1])

    assert leg.volts[[0, -1]] == pytest.approx([start / 1000, end / 1000])
    assert leg.step == pytest.approx(sweep.COARSE_MV / 1000 / rate, rel=1e-12)
    assert np.all(np.diff(leg.times) > 0)
    assert np.all(sign * np.diff(leg.volts) >= 0)
    assert leg.volts[1] == leg.volts[0]
    assert leg.times[1] - leg.times[0] == pytest.approx(sweep.HOLD_S)

    paused = []
    for begin, finish, volts in pauses(leg):
        assert finish - begin == pytest.approx(sweep.HOLD_S)
        paused.append(int(round(volts * 1000)))
    low, high = sorted((start, end))
    assert sorted(paused) == sorted(hold for hold in holds if low < hold < high)

    # Every stretch moves one lattice step per largest step
    edges = {first for first, _, _ in zones[1:]}
    assert edges <= {int(round(volts * 1000)) for volts in leg.volts}
    moving = np.diff(leg.volts) != 0
    slopes = np.diff(leg.volts)[moving] / np.diff(leg.times)[moving]
    middles = ((leg.volts[:-1] + leg.volts[1:]) / 2 * 1000)[moving]
    wanted = [sign * step_at(zones, middle) / 1000 / leg.step for middle in middles]
    np.testing.assert_allclose(slopes, wanted, rtol=1e-9)
    moving_time = leg.times[-1] - sweep.HOLD_S * (1 + len(paused))
    lattice_steps = sum((last - first) / step for first, last, step in zones)
    assert moving_time / leg.step == pytest.approx(lattice_steps, rel=1e-9)


def test_ramp_rises_through_each_zone():
    check_ramp(LEG, sweep.zones_mv(VDDIO), HOLDS, sweep.RATE_V_PER_S, False)


def test_ramp_descends_through_each_zone():
    leg = sweep.ramp(VDDIO, HOLDS, rate=0.3e6, descending=True)

    assert leg.volts[0] == pytest.approx(7.2) and leg.volts[-1] == pytest.approx(-4.2)
    check_ramp(leg, sweep.zones_mv(VDDIO), HOLDS, 0.3e6, True)


def test_ramp_without_holds_pauses_only_at_start():
    leg = sweep.ramp(VDDIO)
    zones = sweep.zones_mv(VDDIO)

    assert len(leg.times) == 2 + len(zones)
    check_ramp(leg, zones, set(), sweep.RATE_V_PER_S, False)


@pytest.mark.parametrize("descending", [False, True])
def test_holds_at_the_ends_and_on_a_zone_edge(descending):
    holds = {-4200, -200, 7200}
    leg = sweep.ramp(VDDIO, holds, descending=descending)

    assert [int(round(volts * 1000)) for _, _, volts in pauses(leg)] == [-200]
    check_ramp(leg, sweep.zones_mv(VDDIO), holds, sweep.RATE_V_PER_S, descending)


@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("stop", [7180, 7200])
def test_ramp_rate_with_whole_and_partial_outer_steps(stop, descending):
    bounds = (sweep.START_MV, stop)
    leg = sweep.ramp(VDDIO, HOLDS, descending=descending, bounds_mv=bounds)

    check_ramp(leg, sweep.zones_mv(VDDIO, 0, bounds), HOLDS, sweep.RATE_V_PER_S, descending)


@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("vddio", [3.0, 3.3, 3.6])
def test_no_stretch_faster_than_the_limit(vddio, descending):
    grid = sweep.grid_mv(vddio)
    leg = sweep.ramp(vddio, set(sweep.hold_points_mv(vddio, grid)), descending=descending)
    moving = np.diff(leg.volts) != 0
    rates = abs(np.diff(leg.volts)[moving] / np.diff(leg.times)[moving])

    assert np.max(rates) == pytest.approx(FASTEST_V_PER_S, rel=1e-9)
    assert np.all(rates <= FASTEST_V_PER_S * (1 + 1e-9))


def test_offset_ramp_spans_its_zones():
    bounds = (-3307, 6607)
    zones = sweep.zones_mv(VDDIO, 7, bounds)
    leg = sweep.ramp(VDDIO, descending=True, offset_mv=7, bounds_mv=bounds)

    assert leg.volts[[0, -1]] == pytest.approx([6.607, -3.307])
    check_ramp(leg, zones, set(), sweep.RATE_V_PER_S, True)


# ----------------------------------------------------------------------
# Resampling onto the lattice
# ----------------------------------------------------------------------

def test_on_lattice_recovers_current():
    raw = raw_of(LEG, gap=2.5)
    samples = sweep.on_lattice(raw, GRID, LEG)
    volts = GRID / 1000

    # No samples over the final 2.5 lattice steps but the end of the ramp
    before, after = raw["v(pad)"][-2], raw["v(pad)"][-1]
    last = (volts > before) & (volts < after)
    assert last.sum() >= 2

    current = -samples["i(vpad)"]
    np.testing.assert_array_equal(samples["v(pad)"], volts)
    np.testing.assert_allclose(current[~last], static(volts[~last]), rtol=0, atol=1e-6)
    line = static(before) + (static(after) - static(before)) * (volts[last] - before) / (after - before)
    np.testing.assert_allclose(current[last], line, rtol=1e-12)
    np.testing.assert_allclose(samples["i(vvddio)"], 0.25 * current, rtol=1e-12)
    assert "time" not in samples


@pytest.mark.parametrize("descending", [False, True])
def test_on_lattice_keeps_arrival_at_pauses(descending):
    leg = sweep.ramp(VDDIO, HOLDS, descending=descending)
    samples = sweep.on_lattice(raw_of(leg), GRID, leg)

    for hold in HOLDS:
        index = int(np.flatnonzero(GRID == hold)[0])
        assert -samples["i(vpad)"][index] == pytest.approx(static(hold / 1000), rel=1e-12)


def test_on_lattice_descending():
    leg = sweep.ramp(VDDIO, HOLDS, descending=True)
    samples = sweep.on_lattice(raw_of(leg), GRID, leg)

    np.testing.assert_array_equal(samples["v(pad)"], GRID / 1000)
    np.testing.assert_allclose(-samples["i(vpad)"], static(GRID / 1000), rtol=0, atol=1e-6)


def moving_index(raw, volts):
    """A sample on the coarse stretch between the knees, away from any pause."""
    return int(np.argmin(abs(raw["v(pad)"] - volts)))


@pytest.mark.parametrize("error, fails", [(0.9e-6, False), (-0.9e-6, False), (1.1e-6, True), (-1.1e-6, True)])
def test_on_lattice_departure_limit(error, fails):
    raw = raw_of(LEG)
    raw["v(pad)"][moving_index(raw, 1.0)] += error

    if fails:
        with pytest.raises(SpiceError, match="departs"):
            sweep.on_lattice(raw, GRID, LEG)
    else:
        sweep.on_lattice(raw, GRID, LEG)


def test_on_lattice_pad_stepping_back_departs():
    raw = raw_of(LEG)
    index = moving_index(raw, 1.0)
    raw["v(pad)"][index] = raw["v(pad)"][index - 2]

    with pytest.raises(SpiceError, match="departs"):
        sweep.on_lattice(raw, GRID, LEG)


def test_on_lattice_turning_back():
    raw = raw_of(LEG)
    index = moving_index(raw, 1.0)
    order = np.arange(len(raw["time"]))
    order[index:index + 5] = order[[index, index + 3, index + 1, index + 2, index + 4]]

    with pytest.raises(SpiceError, match="turns back"):
        sweep.on_lattice(reorder(raw, order), GRID, LEG)


def test_on_lattice_single_step_back():
    raw = raw_of(LEG)
    index = moving_index(raw, 1.0)
    order = np.arange(len(raw["time"]))
    order[index:index + 2] = [index + 1, index]

    with pytest.raises(SpiceError, match="turns back"):
        sweep.on_lattice(reorder(raw, order), GRID, LEG)


@pytest.mark.parametrize("grid", [np.append(GRID, 7201), np.insert(GRID, 0, -4201)])
def test_on_lattice_grid_past_ramp(grid):
    with pytest.raises(SpiceError, match="span"):
        sweep.on_lattice(raw_of(LEG), grid, LEG)


@pytest.mark.parametrize("share", [0.5, 0.999])
def test_on_lattice_ramp_stopping_short(share):
    raw = raw_of(LEG, stop=share * LEG.times[-1])

    with pytest.raises(SpiceError, match="stops short"):
        sweep.on_lattice(raw, GRID, LEG)


@pytest.mark.parametrize("short, fails", [(0.9e-3, False), (1.1e-3, True)])
def test_on_lattice_stop_time_limit(short, fails):
    # The lattice ends well before the ramp, so that only the stop time is judged
    raw = raw_of(LEG, stop=LEG.times[-1] - short * LEG.step)
    grid = GRID[GRID <= 7000]

    if fails:
        with pytest.raises(SpiceError, match="stops short"):
            sweep.on_lattice(raw, grid, LEG)
    else:
        assert sweep.on_lattice(raw, grid, LEG)["v(pad)"].size == grid.size


# ----------------------------------------------------------------------
# Displacement at pauses
# ----------------------------------------------------------------------

@pytest.mark.parametrize("descending", [False, True])
def test_hold_displacement_with_sign(descending):
    leg = sweep.ramp(VDDIO, HOLDS, descending=descending)
    found = sweep.hold_displacement(raw_of(leg), leg)

    assert sorted(found) == sorted(f"{hold / 1000:g}" for hold in DROPS)
    for hold, drop in DROPS.items():
        assert found[f"{hold / 1000:g}"] == pytest.approx(drop, rel=1e-6)


def test_hold_displacement_skips_the_start_pause():
    assert sweep.hold_displacement(raw_of(sweep.ramp(VDDIO)), sweep.ramp(VDDIO)) == {}


# ----------------------------------------------------------------------
# Reduction of one ramp
# ----------------------------------------------------------------------

GROUND_SHARES = {"VSSIO": 0.4, "VSSIO_Q": 0.3, "VSSD": 0.2, "VSSA": 0.1}
POWER_SHARES  = {"VDDIO": 0.3, "VDDIO_Q": 0.2, "VDDA": 0.15, "VSWITCH": 0.15, "VCCD": 0.12, "VCCHIB": 0.08}


def ground_current(volts):
    return -2e-3 * volts + 1e-4


def power_current(volts):
    return 3e-3 * volts - 4e-4


def split_raw(leg, unassigned):
    """A ramp whose pad current leaves by both supply groups, less unassigned(volts)."""
    raw = raw_of(leg)
    volts = raw["v(pad)"]
    drop = -raw["i(vpad)"] - static(volts)
    pad_current = ground_current(volts) + power_current(volts) + unassigned(volts) + drop
    split = {"time": raw["time"], "v(pad)": volts, "i(vpad)": -pad_current}
    for shares, group in ((GROUND_SHARES, ground_current), (POWER_SHARES, power_current)):
        for pin, share in shares.items():
            split[f"i(v{pin.lower()})"] = share * group(volts)
    return split


@pytest.mark.parametrize("low, high", [(-5e-6, 3e-6), (3e-6, -5e-6), (5e-6, -3e-6), (-3e-6, 5e-6)])
def test_reduce_ramp_splits_by_supply_group(low, high):
    config = pad.pad_config()
    volts = GRID / 1000

    def unassigned(pad_volts):
        return low + (high - low) * (pad_volts + 4.2) / 11.4

    raw = split_raw(LEG, unassigned)
    arrays = {"kept": np.zeros(1)}
    figures = sweep.reduce_ramp([raw], GRID, [LEG], config, "strong.enabled_low", arrays)

    assert figures["points"] == raw["time"].size
    assert figures["unassigned_current_a"] == pytest.approx(5e-6, rel=1e-9)
    assert figures["displacement_a"] == pytest.approx({f"{hold / 1000:g}": drop for hold, drop in DROPS.items()})
    np.testing.assert_allclose(arrays["strong.enabled_low.i_ground"], ground_current(volts), rtol=1e-9, atol=1e-15)
    np.testing.assert_allclose(arrays["strong.enabled_low.i_power"], power_current(volts), rtol=1e-9, atol=1e-15)
    np.testing.assert_allclose(arrays["strong.enabled_low.i_pad"],
                               ground_current(volts) + power_current(volts) + unassigned(volts), rtol=1e-9, atol=1e-15)
    for pin, share in {**GROUND_SHARES, **POWER_SHARES}.items():
        group = ground_current if pin in GROUND_SHARES else power_current
        np.testing.assert_allclose(arrays[f"strong.enabled_low.supply.{pin.lower()}"], share * group(volts),
                                   rtol=1e-9, atol=1e-15)
    assert set(arrays) == {"kept", "strong.enabled_low.i_pad", "strong.enabled_low.i_ground",
                           "strong.enabled_low.i_power",
                           *(f"strong.enabled_low.supply.{pin.lower()}" for pin in config["supplies"])}


def test_reduce_ramp_refuses_a_ramp_off_its_leg():
    raw = split_raw(LEG, lambda volts: 0.0 * volts)
    raw["v(pad)"][moving_index(raw, 1.0)] += 1.1e-6

    with pytest.raises(SpiceError, match="departs"):
        sweep.reduce_ramp([raw], GRID, [LEG], pad.pad_config(), "strong.enabled_low", {})


def test_session_legs_meet_at_the_lower_knee():
    down, up = sweep.session_legs(VDDIO, HOLDS)
    edge = sweep.KNEE_LOW_MV[0] / 1000

    assert down.volts[0] == up.volts[0] == pytest.approx(edge)
    assert down.volts[-1] == pytest.approx(sweep.START_MV / 1000) and up.volts[-1] == pytest.approx(sweep.STOP_MV / 1000)
    assert down.step == up.step == pytest.approx(sweep.COARSE_MV / 1000 / sweep.RATE_V_PER_S)


def test_joined_lattice_takes_each_span():
    legs = sweep.session_legs(VDDIO, HOLDS)
    raws = [raw_of(leg, spacing=0.1) for leg in legs]
    samples = sweep.joined_lattice(raws, GRID, legs)

    np.testing.assert_allclose(-samples["i(vpad)"], static(GRID / 1000), rtol=0, atol=2e-7)
    np.testing.assert_array_equal(samples["v(pad)"], GRID / 1000)


def test_joined_lattice_fails_on_a_missing_span():
    legs = sweep.session_legs(VDDIO, HOLDS)
    raws = [raw_of(leg) for leg in legs]

    with pytest.raises(SpiceError, match="leave lattice points out"):
        sweep.joined_lattice(raws[1:], GRID, legs[1:])


def test_reduce_ramp_joins_both_transients():
    legs = sweep.session_legs(VDDIO, HOLDS)
    raws = [split_raw(leg, lambda volts: 0.0 * volts) for leg in legs]
    arrays = {}
    figures = sweep.reduce_ramp(raws, GRID, legs, pad.pad_config(), "strong.three_stated", arrays)

    np.testing.assert_allclose(arrays["strong.three_stated.i_ground"], ground_current(GRID / 1000), rtol=1e-9,
                               atol=1e-15)
    assert figures["points"] == sum(raw["time"].size for raw in raws)
    assert sorted(figures["displacement_a"]) == sorted(f"{hold / 1000:g}" for hold in HOLDS)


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


@pytest.mark.parametrize("top, bottom", [(VDDIO + 0.9e-6, 0.0), (VDDIO, -0.9e-6)])
def test_ccomp_ramp_within_the_span_limit(top, bottom):
    found = sweep.ccomp(ccomp_raw(1e-12, top, bottom), GRID / 1000, static(GRID / 1000), VDDIO)

    assert found == pytest.approx(1e-12, rel=0.005)


# ----------------------------------------------------------------------
# CPU seconds of each run
# ----------------------------------------------------------------------

def marks_file(folder, marks, loaded=10.25):
    """A run folder's CPU marks: the load first, then each run's running total."""
    lines = [f"loaded {loaded}"] + [f"{name} {total}" for name, total in marks]
    (folder / ngspice.MARKS).write_text("\n".join(lines) + "\n")
    return folder


MARKS = [("strong.three_stated", 41.5), ("pullup.enabled_high", 80.25), ("c_comp", 81.0)]
NAMES = [name for name, _ in MARKS]


def test_run_seconds_from_running_total(tmp_path):
    seconds = ngspice.run_seconds(marks_file(tmp_path, MARKS), NAMES)

    assert list(seconds) == ["loaded", *NAMES]
    assert seconds == pytest.approx({"loaded": 10.25, "strong.three_stated": 31.25, "pullup.enabled_high": 38.75,
                                     "c_comp": 0.75})


@pytest.mark.parametrize("marks, names", [
    (MARKS[:2], NAMES),
    (MARKS, NAMES[:2]),
    (MARKS, [NAMES[1], NAMES[0], NAMES[2]]),
    ([MARKS[1], MARKS[0], MARKS[2]], NAMES),
    (MARKS, []),
], ids=["missing", "extra", "reordered names", "reordered marks", "none expected"])
def test_run_seconds_marks_must_match_the_runs(tmp_path, marks, names):
    with pytest.raises(SpiceError, match="differ from the runs"):
        ngspice.run_seconds(marks_file(tmp_path, marks), names)


@pytest.mark.parametrize("text", ["loaded 1.5\nstrong.three_stated\n", "loaded 1.5\nstrong.three_stated x\n",
                                  "", "strong.three_stated 2.0\n"],
                         ids=["no total", "garbled total", "empty", "no load mark"])
def test_run_seconds_garbled_marks(tmp_path, text):
    (tmp_path / ngspice.MARKS).write_text(text)

    with pytest.raises(SpiceError):
        ngspice.run_seconds(tmp_path, ["strong.three_stated"])


def test_run_seconds_without_marks_file(tmp_path):
    with pytest.raises(SpiceError, match="cannot be read"):
        ngspice.run_seconds(tmp_path, NAMES)


@pytest.mark.parametrize("totals, fails", [((41.5, 41.5), False), ((41.5, 41.49), True)])
def test_run_seconds_total_falling_back(tmp_path, totals, fails):
    marks = list(zip(["strong.three_stated", "pullup.enabled_high"], totals))
    if fails:
        with pytest.raises(SpiceError, match="falls"):
            ngspice.run_seconds(marks_file(tmp_path, marks), NAMES[:2])
    else:
        assert ngspice.run_seconds(marks_file(tmp_path, marks), NAMES[:2])["pullup.enabled_high"] == 0


# ----------------------------------------------------------------------
# Session deck
# ----------------------------------------------------------------------

CORNER   = {each.name: each for each in pad.corners()}["ss_125C_3v00"]
PORTS    = ["PAD", "IN", "OUT", "OE_N", "DM[2]", "DM[1]", "DM[0]", "SLOW", "INP_DIS", "VDDIO", "VSSIO", "VCCD"]
SWITCHED = {"dm2", "dm1", "dm0", "slow", "oe_n", "out", "inp_dis"}


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A stand-in model library under PDK_ROOT and a small pad netlist."""
    library = tmp_path / "pdk" / ngspice.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("* model library stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    dut = tmp_path / "dut.spice"
    dut.write_text(f"* pad netlist stand-in\n.subckt {netlist.TOP} {' '.join(PORTS[:9])}\n+ {' '.join(PORTS[9:])}\n"
                   "R1 PAD VSSIO 1k\n.ends\n")
    return library, dut


def node_of(pin):
    return pin.lower().replace("[", "").replace("]", "")


def expected_levels(config, corner, configuration, state):
    volts = {"vddio": corner.vddio, "vccd": corner.vccd, "0": 0.0}
    pins = {**config["configuration"][configuration], **config["state"][state]}
    return {node_of(pin): volts[value] for pin, value in pins.items()}


def runs_of(text):
    """(title, lines) of each run in the control section, in deck order."""
    control = text.split("\n.control\n", 1)[1].split("\n.endc", 1)[0].splitlines()
    runs = []
    for line in control:
        if line.startswith("* "):
            runs.append((line[2:], []))
        elif runs:
            runs[-1][1].append(line)
    return runs


def altered(lines):
    found = [re.fullmatch(r"alter v(\S+) dc=(\S+)", line) for line in lines]
    return {match[1]: float(match[2]) for match in found if match}


def pwl_of(lines):
    line = next(line for line in lines if line.startswith("alter @vpad[pwl] = "))
    values = [float(word) for word in line.split("[ ", 1)[1].rstrip(" ]").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def tran_of(lines):
    return [float(word) for word in next(line for line in lines if line.startswith("tran ")).split()[1:]]


def check_mark(lines, name):
    index = max(index for index, line in enumerate(lines) if line.startswith("write "))
    assert lines[index + 1:index + 3] == ["destroy all", f"shell sh cpu.sh {name}"]
    assert lines[index + 3:] in ([], ["quit"])


def test_session_deck_runs_every_ramp_once_in_order(kit, tmp_path):
    _, dut = kit
    config = pad.pad_config()
    ramps = sweep.all_ramps(config)
    path, grid, legs = sweep.session_deck(CORNER, dut, tmp_path, config, ramps, True)
    text = path.read_text()
    runs = runs_of(text)

    assert path == tmp_path / "session.sp"
    assert len(ramps) == 12 and len(set(ramps)) == 12
    assert [title for title, _ in runs] == [f"{configuration} {state}" for configuration, state in ramps] + \
        [f"{config['c_comp']['configuration']} c_comp", f"{config['trip']['configuration']} falling trip point"]
    np.testing.assert_array_equal(grid, sweep.grid_mv(CORNER.vddio))
    for each in ramps:
        for index in range(2):
            assert text.count(f"\nwrite {sweep.raw_name(*each, index)} ") == 1

    for (configuration, state), (_, lines) in zip(ramps, runs):
        assert altered(lines) == expected_levels(config, CORNER, configuration, state)
        assert set(altered(lines)) == SWITCHED
        pwls = [line for line in lines if line.startswith("alter @vpad[pwl] = ")]
        trans = [line for line in lines if line.startswith("tran ")]
        writes = [line.split() for line in lines if line.startswith("write ")]
        assert len(pwls) == len(trans) == len(writes) == len(legs[configuration, state]) == 2
        for index, leg in enumerate(legs[configuration, state]):
            times, volts = pwl_of([pwls[index]])
            tstep, tstop, tstart, tmax = tran_of([trans[index]])
            np.testing.assert_allclose(times, leg.times, rtol=1e-6, atol=1e-12)
            np.testing.assert_allclose(volts, leg.volts, rtol=0, atol=1e-4)
            assert tstep == tmax == pytest.approx(leg.step, rel=1e-3) and tstart == 0
            assert tstop == pytest.approx(leg.times[-1], rel=1e-6)
            assert writes[index][1] == sweep.raw_name(configuration, state, index)
            assert {"v(pad)", "i(vpad)", "v(in)", *(f"i(v{node_of(pin)})" for pin in config["supplies"])} == \
                set(writes[index][2:])
        check_mark(lines, f"{configuration}.{state}")


def whole_session_run(kit, folder, position):
    """The configuration, lattice, sweeps' transients, deck text and one run of a whole session deck."""
    config = pad.pad_config()
    path, grid, legs = sweep.session_deck(CORNER, kit[1], folder, config, sweep.all_ramps(config), True)
    text = path.read_text()
    title, lines = runs_of(text)[position]
    return config, grid, legs, text, title, lines, *pwl_of(lines)


def test_session_deck_trip_run(kit, tmp_path):
    config, grid, legs, text, title, lines, times, volts = whole_session_run(kit, tmp_path, -1)
    holds = set(sweep.hold_points_mv(CORNER.vddio, grid))
    vcc_mv = round(CORNER.vddio * 1000)

    # Every sweep falls and then rises from the lower knee, and the trip run falls between the knees
    for each, pair in legs.items():
        for leg, expected in zip(pair, sweep.session_legs(CORNER.vddio, holds)):
            np.testing.assert_array_equal(leg.times, expected.times)
            np.testing.assert_array_equal(leg.volts, expected.volts)
    assert text.count("write trip.raw v(pad) v(in)") == 1
    assert title == f"{config['trip']['configuration']} falling trip point"
    assert altered(lines) == expected_levels(config, CORNER, config["trip"]["configuration"],
                                             config["trip"]["falling"])
    np.testing.assert_allclose(volts, [(vcc_mv + 200) / 1000, (vcc_mv + 200) / 1000, -0.2], atol=1e-4)
    slope = (volts[-1] - volts[1]) / (times[-1] - times[1])
    assert slope == pytest.approx(-sweep.RATE_V_PER_S, rel=1e-6)
    assert "option reltol=1e-05" in lines
    check_mark(lines, "trip")


def test_session_deck_ccomp_run(kit, tmp_path):
    config, _, _, text, title, lines, times, volts = whole_session_run(kit, tmp_path, -2)

    assert text.count("write ccomp.raw") == 1
    assert title == f"{config['c_comp']['configuration']} c_comp"
    assert altered(lines) == expected_levels(config, CORNER, config["c_comp"]["configuration"], "three_stated")
    assert volts[0] == 0 and volts[-1] == CORNER.vddio and np.all(np.diff(volts) >= 0)
    check_mark(lines, "c_comp")


def test_session_deck_marks_agree_with_run_seconds(kit, tmp_path):
    _, dut = kit
    config = pad.pad_config()
    ramps = sweep.all_ramps(config)
    path, _, _ = sweep.session_deck(CORNER, dut, tmp_path, config, ramps, True)
    marked = re.findall(r"^shell sh cpu\.sh (\S+)$", path.read_text(), re.M)
    names = [f"{configuration}.{state}" for configuration, state in ramps] + ["c_comp", "trip"]
    marks_file(tmp_path, [(name, index + 11.5) for index, name in enumerate(marked[1:])])

    assert marked[0] == "loaded"
    assert list(ngspice.run_seconds(tmp_path, names)) == ["loaded", *names]


def test_session_deck_of_some_ramps(kit, tmp_path):
    _, dut = kit
    config = pad.pad_config()
    ramps = [("pullup", "enabled_high"), ("strong", "three_stated")]
    path, _, legs = sweep.session_deck(CORNER, dut, tmp_path, config, ramps, False, "resweep.sp")
    text = path.read_text()
    runs = runs_of(text)

    assert path == tmp_path / "resweep.sp"
    assert [title for title, _ in runs] == ["pullup enabled_high", "strong three_stated"]
    assert list(legs) == ramps
    assert "c_comp" not in text and "ccomp.raw" not in text and "trip.raw" not in text
    assert re.findall(r"^shell sh cpu\.sh (\S+)$", text, re.M) == ["loaded", "pullup.enabled_high",
                                                                    "strong.three_stated"]
    for (configuration, state), (_, lines) in zip(ramps, runs):
        assert altered(lines) == expected_levels(config, CORNER, configuration, state)
        check_mark(lines, f"{configuration}.{state}")


def test_session_deck_header_sources_and_instance(kit, tmp_path):
    library, dut = kit
    config = pad.pad_config()
    path, _, _ = sweep.session_deck(CORNER, dut, tmp_path, config, [("strong", "enabled_low")], False)
    text = path.read_text()
    volts = {"vddio": CORNER.vddio, "vccd": CORNER.vccd, "0": 0.0}
    declared = {match[1]: float(match[2]) for match in re.finditer(r"^V(\S+)\s+\1\s+0\s+(\S+)$", text, re.M)}
    instance = re.search(r"^Xdut\n((?:\+ .*\n)+)", text, re.M)[1].replace("+ ", "").split()

    assert text.startswith("* erpadcurves I-V session")
    assert f'.lib "{library}" ss\n' in text
    assert '.include "dut.spice"\n' in text
    assert ".temp 125\n" in text and ".param vccd=1.6 vddio=3\n" in text
    for section in ("supplies", "static"):
        for pin, value in config[section].items():
            assert declared[node_of(pin)] == volts[value]
    assert all(declared[pin] == 0 for pin in SWITCHED)
    assert instance == [node_of(port) for port in PORTS] + [netlist.TOP]
    assert re.search(r"^\.save .*\bv\(in\)", text, re.M)


def test_session_deck_without_pdk_root(kit, tmp_path, monkeypatch):
    _, dut = kit
    config = pad.pad_config()
    monkeypatch.delenv("PDK_ROOT")

    with pytest.raises(SpiceError, match="PDK_ROOT"):
        sweep.session_deck(CORNER, dut, tmp_path, config, sweep.all_ramps(config), True)
