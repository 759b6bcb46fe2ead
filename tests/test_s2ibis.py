# ----------------------------------------------------------------------
# test_s2ibis.py    Hybrid tables against a hand-worked driver
# ----------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from erpadcurves import iv, s2ibis

VCC       = 3.3
STEP      = 0.02     # V, sweep step
SERIES    = 5.0      # Ohm, pad to the internal node
DRIVER    = 50.0     # Ohm, node to ground when low, to VCC when high
GROUND_IS = 1e-5     # A, saturation current of the GND clamp diode
POWER_IS  = 2e-5     # A, of the power clamp diode, unequal so that the leaks do not cancel
SLOPE     = 0.1      # V, n kT/q of the clamp diodes


# ----------------------------------------------------------------------
# Synthetic driver
# ----------------------------------------------------------------------

def node_currents(node, state):
    """(to ground, to VCC) currents leaving the internal node."""
    ground = -GROUND_IS * np.expm1(np.minimum(-node / SLOPE, 60))
    power = POWER_IS * np.expm1(np.minimum((node - VCC) / SLOPE, 60))
    if state == "enabled_low":
        ground = ground + node / DRIVER
    elif state == "enabled_high":
        power = power + (node - VCC) / DRIVER
    return ground, power


def solve(v, state):
    low, high = np.full_like(v, -20.0), np.full_like(v, 20.0)
    for _ in range(200):
        node = (low + high) / 2
        excess = sum(node_currents(node, state)) - (v - node) / SERIES
        low, high = np.where(excess < 0, node, low), np.where(excess < 0, high, node)
    return node_currents((low + high) / 2, state)


def sweeps():
    v = np.round(np.arange(round(-VCC / STEP), round(2 * VCC / STEP) + 1) * STEP, 9)
    found = {}
    for state in iv.STATES:
        ground, power = solve(v, state.replace("_inp_dis", ""))
        found[state] = iv.Sweep(v, ground + power, ground, power)
    return found


@pytest.fixture(scope="module")
def column():
    return iv.split_corner("synthetic", VCC, 25.0, sweeps())


def at(column, values, voltage):
    return values[int(np.argmin(np.abs(column.v - voltage)))]


# ----------------------------------------------------------------------
# Hand case
# ----------------------------------------------------------------------

def extended(column, values, anchor, steps, sign, voltage):
    """Straight line through the anchor and the point STEP * steps away from it, in the sense sign."""
    near, far = at(column, values, anchor), at(column, values, anchor + sign * steps * STEP)
    return near + (near - far) / (steps * STEP) * (voltage - anchor) * -sign


def test_pulldown_above_vcc_extends_from_five_steps(column):
    hybrid = s2ibis.hybrid_column(column)
    written = at(column, hybrid.pulldown, 2 * VCC)

    # I(Vcc) + (I(Vcc) - I(Vcc - 5 steps)) / (5 steps) * Vcc
    near, far = at(column, column.i_low, VCC), at(column, column.i_low, VCC - 5 * STEP)
    hand = near + (near - far) / (5 * STEP) * VCC
    assert written == pytest.approx(hand, rel=1e-12)
    assert written == pytest.approx(extended(column, column.i_low, VCC, 5, -1, 2 * VCC), rel=1e-12)
    for steps in (4, 6):
        assert abs(extended(column, column.i_low, VCC, steps, -1, 2 * VCC) - written) > 1e-9 * abs(written)

    # the full table keeps the power clamp's share out
    assert abs(written - at(column, column.pulldown, 2 * VCC)) > 1e-3


def test_pulldown_folds_at_minus_vcc(column):
    hybrid = s2ibis.hybrid_column(column)
    written = at(column, hybrid.pulldown, -VCC)
    hand = at(column, column.i_low, -VCC) - at(column, column.gnd_clamp, -VCC)
    assert written == pytest.approx(hand, rel=1e-12)

    # The driver alone would sink Vcc over its two resistors, 60 mA. With the
    # GND clamp beside it behind the series resistor, the subtraction leaves
    # only the shift of the shared node, which folds the table towards 0.
    assert abs(written) < 0.05 * VCC / (DRIVER + SERIES)


def test_pulldown_as_simulated_from_0_to_vcc(column):
    hybrid = s2ibis.hybrid_column(column)
    for voltage in (0.0, 0.02, VCC / 2, VCC):
        assert at(column, hybrid.pulldown, voltage) == at(column, column.i_low, voltage)

    # a subtraction here would move it by the clamps' leakage
    for voltage in (0.02, VCC / 2, VCC):
        clamps = at(column, column.gnd_clamp, voltage) + at(column, column.power_clamp, voltage)
        assert abs(clamps) > 1e-7
    assert at(column, hybrid.pulldown, -STEP) == pytest.approx(
        at(column, column.i_low, -STEP) - at(column, column.gnd_clamp, -STEP), rel=1e-12)


def test_pullup_mirrors_in_vcc_minus_v(column):
    hybrid = s2ibis.hybrid_column(column)

    # Vcc - V = 2Vcc is V = -Vcc, extended from V = 0 and V = 5 steps
    near, far = at(column, column.i_high, 0.0), at(column, column.i_high, 5 * STEP)
    hand = near + (near - far) / (5 * STEP) * VCC
    assert at(column, hybrid.pullup, -VCC) == pytest.approx(hand, rel=1e-12)
    for steps in (4, 6):
        other = extended(column, column.i_high, 0.0, steps, 1, -VCC)
        assert abs(other - hand) > 1e-9 * abs(hand)

    # Vcc - V = -Vcc is V = 2Vcc, less the POWER clamp
    assert at(column, hybrid.pullup, 2 * VCC) == pytest.approx(
        at(column, column.i_high, 2 * VCC) - at(column, column.power_clamp, 2 * VCC), rel=1e-12)
    assert at(column, hybrid.pullup, VCC / 2) == at(column, column.i_high, VCC / 2)


def test_clamps_untouched(column):
    hybrid = s2ibis.hybrid_column(column)
    for name in ("gnd_clamp", "power_clamp", "i_low", "i_high", "i_three"):
        assert np.array_equal(getattr(hybrid, name), getattr(column, name))


# ----------------------------------------------------------------------
# Departure and refusals
# ----------------------------------------------------------------------

def test_departure_picks_the_largest_in_both_orders(column):
    for sign in (1, -1):
        made = s2ibis.hybrid_column(column)
        made.pulldown = column.pulldown.copy()
        made.pulldown[100] += sign * 2e-3
        made.pulldown[300] -= sign * 3e-3
        found = s2ibis.departure(column, made)
        assert found["pulldown"] == pytest.approx((-sign * 3e-3, column.v[300]), rel=1e-9)

        made.pulldown[100] += sign * 2e-3
        found = s2ibis.departure(column, made)
        assert found["pulldown"] == pytest.approx((sign * 4e-3, column.v[100]), rel=1e-9)


def test_departure_pullup_voltage_in_vcc_minus_v(column):
    hybrid = s2ibis.hybrid_column(column)
    difference, voltage = s2ibis.departure(column, hybrid)["pullup"]
    index = int(np.argmin(np.abs(column.v - (VCC - voltage))))
    assert hybrid.pullup[index] - column.pullup[index] == pytest.approx(difference, rel=1e-12)


def test_vcc_off_the_grid_fails(column):
    with pytest.raises(iv.IVError, match="not a point of the sweep"):
        s2ibis.hybrid_column(dataclasses.replace(column, v=column.v + 0.005))


def test_input_column_refused(column):
    with pytest.raises(iv.IVError, match="no driver tables"):
        s2ibis.hybrid_column(iv.input_column(column))
